// ctrl_reset_tb: the control logic's reset test in Icarus (iverilog -g2012): fails on any unknown output.
//
// Eight copies of ctrl start from power-up as Icarus starts them: every flop unknown, every pin unknown
// (en, wide, clk x). At 100 ns en goes low, wide to 0 (copies 0-3) or 1 (copies 4-7), and clk
//   copies 0, 4: stopped low           copies 1, 5: stopped high
//   copies 2, 6: running (1 MHz)        copies 3, 7: still unknown, running from 5 us
// Every output of every copy must be 0 or 1 from 1 ns after en falls, and through a run that follows:
// clk runs in all copies from 5 us, en rises at 5.3 us, rdy comes, wide changes, en falls for 0.3 us
// and rises again, rdy comes once more, then clk stops (high in copy 1) and en falls.
// Outputs are sampled every 10 ns and 10 ps after any change of an output; each sample of a copy with an
// output at x or z counts once. Ends with "ctrl_reset_tb: end, samples = N, unknown = M".
`timescale 1ns / 1ps
module ctrl_reset_tb;
    localparam int N = 8;
    localparam real T = 1000.0;              // 1 MHz clock, ns

    logic [N-1:0] clk, en, wide;
    wire  [N-1:0] bias_en, bias_wide, ph_en, rdy;

    for (genvar i = 0; i < N; i++) begin : g
        ctrl dut (.clk(clk[i]), .en(en[i]), .wide(wide[i]), .bias_en(bias_en[i]), .bias_wide(bias_wide[i]),
                  .ph_en(ph_en[i]), .rdy(rdy[i]));
    end

    bit checking = 0;
    int samples = 0, unknown = 0;
    task automatic sample();
        samples++;
        for (int i = 0; i < N; i++)
            if ((^{bias_en[i], bias_wide[i], ph_en[i], rdy[i]}) === 1'bx) begin
                unknown++;
                if (unknown <= 20)
                    $display("UNKNOWN %t: copy %0d: bias_en %b bias_wide %b ph_en %b rdy %b",
                             $realtime, i, bias_en[i], bias_wide[i], ph_en[i], rdy[i]);
            end
    endtask
    always #10 if (checking) sample();
    always @(bias_en or bias_wide or ph_en or rdy) if (checking) #0.01 sample();

    // the clock of each copy: a level until `go`, then a square wave
    bit [N-1:0] go = '0;
    for (genvar i = 0; i < N; i++) begin : c
        always begin
            wait (go[i]);
            #(T / 2) if (go[i]) clk[i] = ~clk[i];
        end
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        clk = 'x;
        en = 'x;
        wide = 'x;
        #100;
        en = '0;
        wide = 8'b1111_0000;
        clk[0] = 0;  clk[4] = 0;
        clk[1] = 1;  clk[5] = 1;
        clk[2] = 0;  clk[6] = 0;
        go[2] = 1;   go[6] = 1;
        #1;
        checking = 1;
        sample();                            // at once
        #4899;                               // 5 us
        clk[3] = 0;  clk[7] = 0;
        go = '1;
        #300 en = '1;                        // 5.3 us
        #50us;
        wide = ~wide;                        // a range change while running, both directions
        #50us;
        en = '0;
        #300 en = '1;
        #50us;
        @(posedge clk[1]);
        go = '0;                             // every clk stops (high in copy 1; the others at their level)
        #2000 en = '0;
        #10us;
        sample();
        $display("ctrl_reset_tb: end, samples = %0d, unknown = %0d", samples, unknown);
        $finish;
    end

    initial begin
        #1ms;
        $display("ctrl_reset_tb: time-out at %t", $realtime);
        $finish;
    end
endmodule
