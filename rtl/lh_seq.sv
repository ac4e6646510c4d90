// Phase sequencer of leeharv. It has no clock: each flop is clocked by the
// event that moves it (PK edges, the fall of FIRE), so it spends only leakage
// between peaks.
// It arms when PK falls (the sensed pin rises past its delayed copy), fires the
// one-shot when PK rises again while armed, and toggles the polarity when the
// END of that fire clears FIRE. After reset, test or loss of bias it restarts
// with RESTART set, fires on the first fall of the crossed PK and clears RESTART
// on the first END.
`timescale 1ns/1ps

module lh_seq (
    input  logic pk,
    input  logic end_event,
    input  logic bias_ok,
    input  logic reset_n,
    input  logic test_fire,
    output logic s1_hold,
    output logic sn_hold,
    output logic fire,
    output logic armed,
    output logic restart
);

    logic run_n;
    logic fire_clock;
    logic polarity;
    logic armed_q;
    logic fire_q;
    logic restart_q;

    // run_n low restarts the whole sequence
    assign run_n = reset_n & bias_ok & ~test_fire;

    // Polarity and the restart flag move when FIRE falls, which only an END or a
    // restart can make it do, so a stray END between events changes nothing. They
    // are not clocked by END itself: END also clears FIRE, and in the mapped cells
    // that clear could reach their data input before the clock edge did.
    always_ff @(negedge fire_q or negedge run_n)
        if (!run_n) polarity <= 1'b0;
        else        polarity <= ~polarity;

    always_ff @(negedge fire_q or negedge run_n)
        if (!run_n) restart_q <= 1'b1;
        else        restart_q <= 1'b0;

    // ARMED and FIRE are held clear while run_n is low or END is high, through one
    // reset pin each in the cells (run_n & ~END). Both causes are events here,
    // because END is often high already when a reset, a test or a loss of bias
    // arrives, and a clear with no edge would leave the flops unknown in simulation.

    // armed on the fall of PK, never during an event
    always_ff @(negedge pk or negedge run_n or posedge end_event)
        if (!run_n)         armed_q <= 1'b0;
        else if (end_event) armed_q <= 1'b0;
        else                armed_q <= ~fire_q & ~restart_q;

    // While RESTART is set the peak detector's inputs are crossed, so the
    // firing edge is the fall of PK. The clock change when RESTART clears
    // lands while END holds this flop in reset. FIRE holds itself, because a
    // PK bounce during the one-shot would otherwise clock it back low.
    assign fire_clock = pk ^ restart_q;

    always_ff @(posedge fire_clock or negedge run_n or posedge end_event)
        if (!run_n)         fire_q <= 1'b0;
        else if (end_event) fire_q <= 1'b0;
        else                fire_q <= fire_q | armed_q | restart_q;

    assign s1_hold = ~polarity | ~run_n;
    assign sn_hold =  polarity | ~run_n;
    assign fire    = fire_q | test_fire;
    assign armed   = armed_q;
    assign restart = restart_q;

endmodule
