// ctrl: the control logic of Jialf, between the pins en, wide, clk and the analog blocks.
//
//   en low   clears both synchronisers, the counter and rdy at once, with or without clk (asynchronous
//            clear): bias_en and ph_en fall, so the bias and the phases stop and the clock generator's rst
//            closes even with the clock stopped.
//   en high  bias_en follows the pin at once; ph_en (the clock generator's enable) rises 2 clk edges later,
//            through a two-flop synchroniser; rdy rises 32 clk edges after ph_en.
//   wide     bias_wide = wide | its synchronised copy: a rising wide raises the bias at once, a falling one
//            keeps the higher bias until the synchronised copy falls. A change of wide drops rdy at once
//            and restarts the count when it reaches the first flop; rdy returns 32 clk edges after the
//            synchronised change. rdy needs wide and the first flop both equal to w_q, the range that the
//            count was made for (the synchronised copy one edge later), so a pulse of wide that ends after
//            the first flop took it keeps rdy low until the count restarts (comparing wide with the second
//            flop alone let rdy rise again for most of a cycle: doc/notes/ctrl-rdy-after-wide-pulse.md).
//            w_q changes an edge after done fell, so a range change has no race at rdy; only after a pulse
//            of wide that the first flop took and then lost do its return and done's fall share an edge.
//            A pulse that no clk edge takes leaves the count as it was: rdy is low while it lasts.
//
// Order for the user (datasheet): narrow to wide, raise wide first, then the 1 MHz clock; wide to narrow,
// the 250 kHz clock first, then lower wide. Wait for rdy either way.
`timescale 1ns / 1ps
module ctrl #(
    parameter int unsigned WAIT = 32   // clk edges from ph_en (or a synchronised range change) to rdy
) (
    input  logic clk,
    input  logic en,         // pin: 1 runs the filter
    input  logic wide,       // pin: 1 wide range (1 MHz clock), 0 narrow (250 kHz)
    output logic bias_en,    // to bias: mirrors on
    output logic bias_wide,  // to bias: x4 current
    output logic ph_en,      // to clkgen: phases on, rst released at the first p1
    output logic rdy         // pin: the output is valid
);
    localparam int unsigned CW = (WAIT > 1) ? $clog2(WAIT) : 1;

    logic en_s1, en_s2;      // en synchroniser
    logic w_s1, w_s2;        // wide synchroniser
    logic w_q;               // the range that the count was made for (w_s2 one edge later)
    logic [CW-1:0] cnt;
    logic done;

    always_ff @(posedge clk or negedge en)
        if (!en) {en_s2, en_s1} <= 2'b00;
        else     {en_s2, en_s1} <= {en_s1, 1'b1};

    always_ff @(posedge clk or negedge en)
        if (!en) {w_q, w_s2, w_s1} <= 3'b000;
        else     {w_q, w_s2, w_s1} <= {w_s2, w_s1, wide};

    // the count restarts while the phases are off and while a change of wide is between the flops
    always_ff @(posedge clk or negedge en)
        if (!en) begin
            cnt  <= '0;
            done <= 1'b0;
        end else if (!en_s2 || (w_s1 ^ w_s2)) begin
            cnt  <= '0;
            done <= 1'b0;
        end else if (!done) begin
            cnt  <= cnt + 1'b1;
            done <= (cnt == CW'(WAIT - 1));
        end

    assign bias_en   = en;
    assign bias_wide = wide | w_s2;
    assign ph_en     = en_s2;
    assign rdy       = done & ~(wide ^ w_q) & ~(w_s1 ^ w_q);
endmodule
