// Self-checking testbench of lh_seq in a behavioural harvester.
// The transducer is driven at 100 Hz, CP_PK has its armed and disarmed
// thresholds and 3 mV of bursty noise, and the diode DONE flags power up set
// and hold until their own HOLD clears them. Prints failures and unknown
// outputs as "name = value" lines.
`timescale 1ns/1ps

module lh_seq_tb;
    logic pk, end_event, bias_ok, reset_n, test_fire;
    logic s1_hold, sn_hold, fire, armed, restart;

    lh_seq dut (.*);

    localparam real STEP_NS = 1000.0;
    localparam real HALF_NS = 5.0e6;
    localparam real PI = 3.14159265358979;
    localparam real TAU_NS = 0.2e6;
    localparam real PEAK_V = 0.35;

    real transducer = 0.0, pin = 0.0, copy = 0.0, noise = 0.0;
    logic done_n = 1'b0, done_i = 1'b0, win = 1'b0;
    logic skip_diode = 1'b0;
    logic stray = 1'b0;
    integer failures = 0, unknown = 0, fires = 0, step = 0;

    assign end_event = done_n | done_i | win | stray;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // transducer, sense mux, delayed copy and CP_PK, in 1 us steps
    always #(STEP_NS) begin
        step++;
        transducer += (PEAK_V / 2.0) * (2.0 * PI / (2.0 * HALF_NS)) * STEP_NS
                      * $sin(2.0 * PI * $realtime / (2.0 * HALF_NS));
        if (s1_hold && sn_hold) transducer = 0.0;
        pin = (s1_hold && sn_hold) ? 0.0 : (s1_hold ? transducer : -transducer);
        copy += (pin - copy) * STEP_NS / TAU_NS;
        noise = (step % 50 == 0) ? 1.5e-3 : ((step % 50 == 25) ? -1.5e-3 : 0.0);
        if (restart) pk = (copy - (pin + noise) < (armed ? 2e-3 : 6e-3));
        else         pk = ((pin + noise) - copy < (armed ? 2e-3 : 6e-3));
    end

    // one-shot, energizing and the diodes
    always @(posedge fire) begin
        fires++;
        #10000;
        transducer = 0.0;
        if (!test_fire && !skip_diode) begin
            #2000;
            if (s1_hold && !sn_hold) done_n = 1'b1;
            else if (sn_hold && !s1_hold) done_i = 1'b1;
        end
        #8000;
        if (fire && !end_event) win = 1'b1;
    end
    always @(negedge fire) win = 1'b0;
    always @(posedge sn_hold) done_n = 1'b0;
    always @(posedge s1_hold) done_i = 1'b0;
    always @* begin
        if (sn_hold) done_n = 1'b0;
        if (s1_hold) done_i = 1'b0;
    end

    // every fire lands within 0.5 ms of a transducer peak, one per half
    // The first fire after a restart comes on the crossed comparator, after
    // the peak, and is exempt as in the harvest benches.
    always @(posedge fire) begin
        real phase;
        phase = $realtime - HALF_NS * $floor($realtime / HALF_NS + 0.5);
        if (!test_fire && !restart)
            check(phase < 0.5e6 && phase > -0.5e6, "fire more than 0.5 ms from a peak");
    end

    // waits are bounded, so a sequencer that stops fails the bench instead of hanging it
    task automatic wait_fire_low;
        fork
            wait (!fire);
            #(2.0 * HALF_NS) check(1'b0, "FIRE stayed high for a whole period");
        join_any
        disable fork;
    endtask

    task automatic wait_next_fire(input integer count);
        fork
            wait (fires > count);
            #(2.0 * HALF_NS) check(1'b0, "no fire for a whole period");
        join_any
        disable fork;
    endtask

    task automatic expect_no_unknown(input string when);
        if ((^{s1_hold, sn_hold, fire, armed, restart}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN output %s at %0t ns: %b", when, $time, {s1_hold, sn_hold, fire, armed, restart});
        end
    endtask

    initial begin
        integer count;
        logic polarity;
        // inputs settle first, so that reset and the set DONE flags arrive as
        // edges and no flop misses them in the race at time zero
        reset_n = 1'b1; bias_ok = 1'b1; test_fire = 1'b0; pk = 1'b1;
        #5 done_n = 1'b1; done_i = 1'b1;
        #5 reset_n = 1'b0; bias_ok = 1'b0;
        #100;
        expect_no_unknown("in reset");
        check(s1_hold && sn_hold && !fire, "reset holds both pins and does not fire");
        bias_ok = 1'b1;
        #1000.0e3 reset_n = 1'b1;
        #1;
        expect_no_unknown("after reset");
        check(restart, "restart is set after reset");

        // an END with no fire, while RESTART is set, changes nothing
        #2000.0e3;
        polarity = s1_hold;
        if (!fire) begin
            stray = 1'b1;
            #1000 stray = 1'b0;
            #1 check(restart && s1_hold == polarity, "a stray END during the restart moved the sequencer");
        end

        // four events in each polarity from the restart
        count = fires;
        #(8.0 * HALF_NS);
        check(fires - count >= 7 && fires - count <= 9, $sformatf("%0d fires in eight halves", fires - count));
        check(!restart, "restart clears at the first END");

        // an END between events changes nothing
        wait_fire_low();
        #1000.0e3;
        polarity = s1_hold;
        if (!fire) begin
            stray = 1'b1;
            #1000 stray = 1'b0;
            #1 check(s1_hold == polarity && !restart, "a stray END between events moved the sequencer");
        end

        // an event that no diode delivers ends at WIN and still swaps the pins
        polarity = s1_hold;
        skip_diode = 1'b1;
        count = fires;
        wait_next_fire(count);
        #25000;
        skip_diode = 1'b0;
        check(s1_hold != polarity, $sformatf("WIN swapped the pins (s1_hold %b, was %b, win %b, fire %b)", s1_hold, polarity, win, fire));
        count = fires;
        #(4.0 * HALF_NS);
        check(fires - count >= 3, "peaks fire after a WIN event");

        // bias lost during a delivery
        count = fires;
        wait_next_fire(count);
        #11000 bias_ok = 1'b0;
        #1 check(s1_hold && sn_hold, "loss of bias holds both pins");
        expect_no_unknown("without bias");
        #5000 bias_ok = 1'b1;
        count = fires;
        #(4.0 * HALF_NS);
        check(fires - count >= 3, "peaks fire after the bias returns");

        // TEST_FIRE fires once and holds both pins
        test_fire = 1'b1;
        #1 check(fire && s1_hold && sn_hold, "TEST_FIRE fires and holds");
        #50000 test_fire = 1'b0;
        #1 expect_no_unknown("after the test pulse");

        $display("fires = %0d", fires);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
