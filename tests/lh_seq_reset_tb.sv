// Reset test of lh_seq with END held high, as the chip holds it.
// lh_drv holds END high while both HOLDs are high and through the 2 to 4 ms
// restart hold after them, so the sequencer's first reset, its test fire and a
// loss of bias all arrive with END already high. This bench drives the
// sequencer's inputs alone, in that order:
//   END high from time zero, RESET_N low from time zero, BIAS_OK rising at 50 ns,
//   RESET_N pulsed high for 100 ns and held low for 1.1 us more, then released;
//   PK falls and rises once during the 3 ms restart hold that follows;
//   the restart fire, three half cycles (one with a PK bounce during the
//   one-shot), a test fire with its restart hold, the restart fire after it,
//   one more half cycle, and a loss of bias while armed.
// It counts as failures every check that fails, every output that is unknown
// at a check, and every move of RESTART or of the polarity (seen on S1_HOLD and
// SN_HOLD) that no fire came before. It prints "name = value" lines.
`timescale 1ns/1ps

module lh_seq_reset_tb;
    // the inputs hold their first values from time zero, with no edge at its start,
    // so that the first reset edge is the pulse below
    logic pk = 1'b1, end_event = 1'b1, bias_ok = 1'b0, reset_n = 1'b0, test_fire = 1'b0;
    logic s1_hold, sn_hold, fire, armed, restart;

    lh_seq dut (.*);

    localparam real HOLD_NS = 3.0e6;   // restart hold of lh_drv, 2 to 4 ms
    localparam real OS_NS = 10.0e3;    // one-shot, about 9.93 us
    localparam real DONE_NS = 20.0e3;  // END from the diode's DONE after FIRE
    localparam real ACK_NS = 1.0e3;    // END falls once its HOLD has changed
    localparam real SETTLE_NS = 10.0;  // outputs are read this long after an input moves,
                                       // a few gate delays of the mapped cells

    integer failures = 0, unknown = 0, moves = 0, fires = 0;

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s (s1_hold sn_hold fire armed restart = %b)", $time, what,
                     {s1_hold, sn_hold, fire, armed, restart});
        end
    endtask

    // each unknown output counts once at each point where the outputs are read
    task automatic expect_known(input string when);
        logic [4:0] outputs;
        outputs = {s1_hold, sn_hold, fire, armed, restart};
        for (int i = 0; i < 5; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown++;
                $display("UNKNOWN output %s at %0t: s1_hold sn_hold fire armed restart = %b",
                         when, $time, outputs);
            end
    endtask

    // polarity 0 drives S1_HOLD high and SN_HOLD low; both high is the reset
    task automatic expect_state(input string when, input logic pol, input logic f, input logic a,
                                input logic r);
        expect_known(when);
        check(s1_hold === ~pol && sn_hold === pol && fire === f && armed === a && restart === r,
              $sformatf("%s: expected polarity %b, fire %b, armed %b, restart %b", when, pol, f, a, r));
    endtask

    // RESTART may clear and the polarity may move only after a fire of the sequence;
    // a test fire or a reset re-arms neither
    logic fired_for_restart = 1'b0, fired_for_pol = 1'b0;
    logic pol_known = 1'b0, pol_last = 1'b0;
    always @(posedge fire) begin
        fires++;
        if (!test_fire) begin
            fired_for_restart = 1'b1;
            fired_for_pol = 1'b1;
        end
    end
    always @(negedge restart) begin
        if (!fired_for_restart) begin
            moves++;
            $display("MOVE at %0t: RESTART cleared with no fire", $time);
        end
        fired_for_restart = 1'b0;
    end
    always @(s1_hold, sn_hold) begin
        if ((s1_hold ^ sn_hold) === 1'b1) begin
            if (pol_known && sn_hold !== pol_last) begin
                if (!fired_for_pol) begin
                    moves++;
                    $display("MOVE at %0t: polarity toggled with no fire", $time);
                end
                fired_for_pol = 1'b0;
            end
            pol_known = 1'b1;
            pol_last = sn_hold;
        end
    end
    always @(negedge reset_n, negedge bias_ok, posedge test_fire) begin
        fired_for_restart = 1'b0;
        fired_for_pol = 1'b0;
        pol_known = 1'b0;
    end

    // the diode's DONE ends the event and clears once its HOLD has changed
    task automatic deliver(input string what);
        #(DONE_NS) end_event = 1'b1;
        #(ACK_NS) end_event = 1'b0;
    endtask

    // arm on the fall of PK, fire on its rise; optionally a bounce during the one-shot
    task automatic half_cycle(input string what, input logic pol, input logic bounce);
        integer count;
        count = fires;
        #(2.0e6) pk = 1'b0;
        #(SETTLE_NS) expect_state({what, ", armed on the fall of PK"}, pol, 1'b0, 1'b1, 1'b0);
        #(1.0e6) pk = 1'b1;
        #(SETTLE_NS) expect_state({what, ", fired on the rise of PK"}, pol, 1'b1, 1'b1, 1'b0);
        check(fires == count + 1, {what, ": one fire"});
        if (bounce) begin
            #(3.0e3) pk = 1'b0;
            #(1.0e3) pk = 1'b1;
            #(SETTLE_NS) expect_state({what, ", FIRE holds through a PK bounce"}, pol, 1'b1, 1'b0, 1'b0);
        end
        deliver(what);
        #(SETTLE_NS) expect_state({what, ", polarity toggled on END"}, ~pol, 1'b0, 1'b0, 1'b0);
    endtask

    // after a reset, test or loss of bias: END stays high through the restart hold,
    // PK moves once inside it, and the crossed restart decision then fires on a fall of PK
    task automatic restart_hold(input string what);
        integer count;
        #(SETTLE_NS) expect_state({what, ", restart hold"}, 1'b0, 1'b0, 1'b0, 1'b1);
        #(1.0e6) pk = 1'b0;
        #(SETTLE_NS) expect_state({what, ", PK fell during the restart hold"}, 1'b0, 1'b0, 1'b0, 1'b1);
        #(0.5e6) pk = 1'b1;
        #(SETTLE_NS) expect_state({what, ", PK rose during the restart hold"}, 1'b0, 1'b0, 1'b0, 1'b1);
        #(HOLD_NS - 1.5e6) end_event = 1'b0;
        #(SETTLE_NS) expect_state({what, ", end of the restart hold"}, 1'b0, 1'b0, 1'b0, 1'b1);
        count = fires;
        #(2.0e6) pk = 1'b0;
        #(SETTLE_NS) expect_state({what, ", restart fire on the fall of PK"}, 1'b0, 1'b1, 1'b0, 1'b1);
        check(fires == count + 1, {what, ": one restart fire"});
        #(OS_NS) pk = 1'b1;
        deliver(what);
        #(SETTLE_NS) expect_state({what, ", RESTART cleared on END"}, 1'b1, 1'b0, 1'b0, 1'b0);
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);
        #50 bias_ok = 1'b1;
        #150 reset_n = 1'b1;
        #100 reset_n = 1'b0;
        #1000 expect_known("1 us into the reset");
        check(s1_hold === 1'b1 && sn_hold === 1'b1 && fire === 1'b0 && armed === 1'b0 && restart === 1'b1,
              "reset holds both pins, clears FIRE and ARMED and sets RESTART");
        #100 reset_n = 1'b1;
        restart_hold("reset");

        half_cycle("first half", 1'b1, 1'b0);
        half_cycle("second half, with a bounce", 1'b0, 1'b1);
        half_cycle("third half", 1'b1, 1'b0);

        // TEST_FIRE fires the one-shot and holds both switches; END rises with both HOLDs
        #(2.0e6) test_fire = 1'b1;
        #(SETTLE_NS) expect_known("during TEST_FIRE");
        check(fire === 1'b1 && s1_hold === 1'b1 && sn_hold === 1'b1 && restart === 1'b1,
              "TEST_FIRE fires and holds both pins");
        #(ACK_NS) end_event = 1'b1;
        #(22.0e3 - ACK_NS) test_fire = 1'b0;
        restart_hold("test fire");
        half_cycle("half after the test", 1'b1, 1'b0);

        // bias lost while armed: both pins held, END rises with both HOLDs, and the
        // sequencer restarts when the bias returns
        #(2.0e6) pk = 1'b0;
        #(0.5e6) bias_ok = 1'b0;
        #(SETTLE_NS) expect_known("without bias");
        check(s1_hold === 1'b1 && sn_hold === 1'b1 && fire === 1'b0 && armed === 1'b0 && restart === 1'b1,
              "loss of bias clears ARMED and holds both pins");
        #(ACK_NS) end_event = 1'b1;
        #(10.0e3) bias_ok = 1'b1;
        #(SETTLE_NS) expect_state("bias returned", 1'b0, 1'b0, 1'b0, 1'b1);

        check(fires == 7, $sformatf("%0d fires, 7 expected", fires));
        $display("reset_fires = %0d", fires);
        $display("reset_failures = %0d", failures);
        $display("reset_unknown_outputs = %0d", unknown);
        $display("reset_moves = %0d", moves);
        $finish;
    end
endmodule
