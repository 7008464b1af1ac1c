// ctrl_tb: self-checking bench of the control logic (rtl/ctrl.sv) in Icarus (iverilog -g2012).
//
// Times in clk rising edges, counted from a change of a pin made between edges:
//   en rises         bias_en at once; ph_en after edge 2; rdy after edge 2 + WAIT (32 edges after ph_en)
//   en falls         bias_en, ph_en, rdy low at once, with clk running, stopped high or stopped low
//   wide changes     rdy low at once; a rise raises bias_wide at once, a fall keeps it until edge 2 (the
//                    synchronised change); rdy back after edge 2 + WAIT, 32 edges after the synchronised change
// Scenarios: both ranges at 1 MHz and 250 kHz clocks; en falling and rising with clk stopped high and low
// (and wide changed meanwhile); the datasheet's range changes (narrow to wide: wide, then the 1 MHz clock;
// wide to narrow: the 250 kHz clock, then wide) and both orders at one clock; a change during the start-up
// count; en and wide pulses shorter than a cycle, between edges and across one edge (wide also across
// two); en at a clk edge; wide changed while en is low; a long run with rdy held. Invariants checked at every change of a pin or an output:
// no x or z once en has been low, bias_en = en, ph_en only with en, rdy only with ph_en and with
// bias_wide = wide, bias_wide never below wide, ph_en rises only at a clk edge, and rdy and ph_en rise only
// where a scenario expects them (a zero-width pulse counts as a rise).
// Ends with "ctrl_tb: end, checks = N, failures = M"; benches/ctrl/run.sh reads that line.
`timescale 1ns / 1ps
module ctrl_tb;
    localparam int WAIT = 32;
    localparam int LAST = 2 + WAIT;          // edge after which rdy is back
    localparam real FAST = 1000.0;           // 1 MHz clock (wide), ns
    localparam real SLOW = 4000.0;           // 250 kHz clock (narrow), ns

    logic clk, en, wide;
    wire  bias_en, bias_wide, ph_en, rdy;

    ctrl #(.WAIT(WAIT)) dut (.clk, .en, .wide, .bias_en, .bias_wide, .ph_en, .rdy);

    int checks = 0, failures = 0;

    task automatic check(input logic got, input logic want, input string what);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 40) $display("FAIL %t: %s: got %b, want %b", $realtime, what, got, want);
        end
    endtask

    // ---- clock: runs at `period`, stops at either level
    real period = FAST;
    bit  clk_run = 0;
    realtime t_edge = -1;                    // time of the last rising edge
    int  edges = 0;
    initial clk = 0;
    always begin
        wait (clk_run);
        #(period / 2);
        if (clk_run) clk = ~clk;
    end
    always @(posedge clk) begin edges++; t_edge = $realtime; end

    task automatic stop_clk(input logic level);  // stop with clk at level (after its next edge to it)
        if (level) @(posedge clk); else @(negedge clk);
        clk_run = 0;
    endtask
    task automatic start_clk();
        clk_run = 1;
    endtask
    task automatic mid();                    // 30 % of a period after the next rising edge
        @(posedge clk);
        #(period * 0.3);
    endtask
    task automatic edge_k();                 // the next rising edge, then 1 ns for the outputs
        @(posedge clk);
        #1;
    endtask

    // ---- rises of ph_en and rdy (a zero-width pulse at one time step is a rise too)
    int rdy_rises = 0, ph_rises = 0;
    always @(posedge rdy) rdy_rises++;
    always @(posedge ph_en) begin
        ph_rises++;
        if ($realtime != t_edge) begin
            failures++;
            $display("FAIL %t: ph_en rose between clk edges", $realtime);
        end
    end
    int rdy0, ph0;
    int kp, kr;                              // edges to ph_en and to rdy (scenario 10)
    task automatic mark();
        rdy0 = rdy_rises;
        ph0 = ph_rises;
    endtask
    task automatic rises(input int want_rdy, input int want_ph, input string tag);
        checks += 2;
        if (rdy_rises - rdy0 != want_rdy) begin
            failures++;
            $display("FAIL %t: %s: rdy rose %0d times, want %0d", $realtime, tag, rdy_rises - rdy0, want_rdy);
        end
        if (ph_rises - ph0 != want_ph) begin
            failures++;
            $display("FAIL %t: %s: ph_en rose %0d times, want %0d", $realtime, tag, ph_rises - ph0, want_ph);
        end
    endtask

    // ---- invariants, at every change of a pin or an output, once en has been low
    bit armed = 0;
    int inv_fail = 0;
    task automatic invariant(input logic ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            inv_fail++;
            if (inv_fail <= 20)
                $display("FAIL %t: invariant %s (en %b wide %b: bias_en %b bias_wide %b ph_en %b rdy %b)",
                         $realtime, what, en, wide, bias_en, bias_wide, ph_en, rdy);
        end
    endtask
    always @(clk or en or wide or bias_en or bias_wide or ph_en or rdy)
        if (armed) begin
            #0.01;
            invariant((^{bias_en, bias_wide, ph_en, rdy}) !== 1'bx, "outputs known");   // (Icarus 13 gives $isunknown 1 here)
            invariant(bias_en === en, "bias_en = en");
            invariant(!(ph_en === 1'b1 && en !== 1'b1), "ph_en only with en");
            invariant(!(rdy === 1'b1 && ph_en !== 1'b1), "rdy only with ph_en");
            invariant(!(rdy === 1'b1 && bias_wide !== wide), "rdy only with bias_wide = wide");
            invariant(!(wide === 1'b1 && bias_wide !== 1'b1), "bias_wide not below wide");
        end

    // ---- the expected sequences
    // en has just risen (between edges) with wide = w: check at once and after edges 1 .. LAST + 3
    task automatic expect_start(input string tag, input logic w);
        #1;
        check(bias_en, 1, {tag, ": bias_en at once"});
        check(bias_wide, w, {tag, ": bias_wide at once"});
        check(ph_en, 0, {tag, ": ph_en not at once"});
        check(rdy, 0, {tag, ": rdy not at once"});
        for (int k = 1; k <= LAST + 3; k++) begin
            edge_k();
            check(ph_en, k >= 2, $sformatf("%s: ph_en after edge %0d", tag, k));
            check(rdy, k >= LAST, $sformatf("%s: rdy after edge %0d", tag, k));
            check(bias_wide, w, $sformatf("%s: bias_wide after edge %0d", tag, k));
        end
    endtask

    // wide has just changed (between edges) to w while running: check at once and after each edge;
    // first_rdy is the edge after which rdy is back (LAST for one change)
    task automatic expect_change(input string tag, input logic w, input int first_rdy = LAST);
        #1;
        check(rdy, 0, {tag, ": rdy low at once"});
        check(bias_wide, 1, {tag, ": bias_wide high at once (raised, or kept)"});
        for (int k = 1; k <= first_rdy + 3; k++) begin
            edge_k();
            check(rdy, k >= first_rdy, $sformatf("%s: rdy after edge %0d", tag, k));
            check(ph_en, 1, $sformatf("%s: ph_en after edge %0d", tag, k));
            check(bias_wide, w | (k < 2), $sformatf("%s: bias_wide after edge %0d", tag, k));
        end
    endtask

    task automatic expect_off(input string tag);
        check(bias_en, 0, {tag, ": bias_en low"});
        check(ph_en, 0, {tag, ": ph_en low"});
        check(rdy, 0, {tag, ": rdy low"});
    endtask

    // from any state, running: en low between edges, wide = w, then en high between edges, up to rdy
    task automatic restart(input string tag, input logic w);
        mid();
        en = 0;
        wide = w;
        #1;
        expect_off({tag, ": en low"});
        mid();
        mark();
        en = 1;
        expect_start(tag, w);
        rises(1, 1, tag);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        // power-up: pins unknown, clock low and stopped; then en low, wide low, and the clock starts
        en = 1'bx;
        wide = 1'bx;
        #100;
        en = 0;
        wide = 0;
        #1;
        armed = 1;
        expect_off("power-up, en low, clk stopped");
        period = FAST;
        start_clk();
        repeat (3) edge_k();
        expect_off("en low, clk running");

        // 1. start in narrow, 1 MHz clock; then rdy held over 300 edges
        mid();
        mark();
        en = 1;
        expect_start("start narrow, 1 MHz", 0);
        rises(1, 1, "start narrow, 1 MHz");
        mark();
        for (int k = 1; k <= 300; k++) begin
            edge_k();
            check(rdy, 1, $sformatf("rdy held, edge %0d", k));
            check(ph_en, 1, $sformatf("ph_en held, edge %0d", k));
        end
        rises(0, 0, "held 300 edges");

        // 2. en falls with clk running (between edges), stays low over edges
        mid();
        mark();
        en = 0;
        #1;
        expect_off("en falls, clk running: at once");
        for (int k = 1; k <= 5; k++) begin
            edge_k();
            expect_off($sformatf("en low, edge %0d", k));
        end
        rises(0, 0, "en low, clk running");

        // 3. start in wide (wide and en rise together), 1 MHz clock
        mid();
        mark();
        wide = 1;
        en = 1;
        expect_start("start wide, 1 MHz", 1);
        rises(1, 1, "start wide");

        // 4. range changes while running at one clock, both orders
        mid();
        mark();
        wide = 0;
        expect_change("wide to narrow, 1 MHz", 0);
        rises(1, 0, "wide to narrow, 1 MHz");
        mid();
        mark();
        wide = 1;
        expect_change("narrow to wide, 1 MHz", 1);
        rises(1, 0, "narrow to wide, 1 MHz");

        // 5. the datasheet's order: wide to narrow, the 250 kHz clock first, then wide
        mid();
        period = SLOW;
        repeat (3) edge_k();
        check(rdy, 1, "250 kHz clock in wide: rdy stays");
        mid();
        mark();
        wide = 0;
        expect_change("wide to narrow, 250 kHz", 0);
        rises(1, 0, "wide to narrow, 250 kHz");
        // narrow to wide: wide first, then the 1 MHz clock
        mid();
        mark();
        wide = 1;
        #10 period = FAST;
        expect_change("narrow to wide, then 1 MHz", 1);
        rises(1, 0, "narrow to wide, then 1 MHz");

        // 6. start in narrow at 250 kHz
        period = SLOW;
        restart("start narrow, 250 kHz", 0);
        period = FAST;
        repeat (2) edge_k();

        // 7. en falls with clk stopped high; en rises with clk stopped; clk restarts
        stop_clk(1);
        #2000;
        mark();
        en = 0;
        #1;
        expect_off("en falls, clk stopped high: at once");
        #10000;
        expect_off("en low, clk stopped high, 10 us");
        en = 1;
        #1;
        check(bias_en, 1, "en rises, clk stopped high: bias_en at once");
        #10000;
        check(ph_en, 0, "en high, clk stopped high, 10 us: ph_en waits for clk");
        check(rdy, 0, "en high, clk stopped high, 10 us: rdy low");
        start_clk();                         // the next edge is a falling one
        for (int k = 1; k <= LAST + 3; k++) begin
            edge_k();
            check(ph_en, k >= 2, $sformatf("clk restarted (from high): ph_en after edge %0d", k));
            check(rdy, k >= LAST, $sformatf("clk restarted (from high): rdy after edge %0d", k));
        end
        rises(1, 1, "clk stopped high");

        // 8. the same with clk stopped low, from wide; wide falls while en is low and clk stopped: the
        //    cleared synchroniser keeps no old range, so bias_wide follows the pin, and en rises in narrow
        mid();
        wide = 1;
        for (int k = 1; k <= LAST + 3; k++) edge_k();
        check(rdy, 1, "wide before clk stops low: rdy");
        stop_clk(0);
        #2000;
        mark();
        en = 0;
        #1;
        expect_off("en falls, clk stopped low: at once");
        #10000;
        expect_off("en low, clk stopped low, 10 us");
        wide = 0;
        #1;
        check(bias_wide, 0, "wide falls, en low, clk stopped: bias_wide follows");
        #1000;
        en = 1;
        #1;
        check(bias_en, 1, "en rises, clk stopped low: bias_en at once");
        check(bias_wide, 0, "en rises in narrow, clk stopped low: bias_wide");
        #10000;
        check(ph_en, 0, "en high, clk stopped low, 10 us: ph_en waits for clk");
        start_clk();                         // the next edge is a rising one
        for (int k = 1; k <= LAST + 3; k++) begin
            edge_k();
            check(ph_en, k >= 2, $sformatf("clk restarted (from low): ph_en after edge %0d", k));
            check(rdy, k >= LAST, $sformatf("clk restarted (from low): rdy after edge %0d", k));
            check(bias_wide, 0, $sformatf("clk restarted (from low), narrow: bias_wide after edge %0d", k));
        end
        rises(1, 1, "clk stopped low");

        // 9. en pulses shorter than a cycle
        // (a) from idle, high between edges: leaves nothing behind
        mid();
        en = 0;
        mid();
        mark();
        en = 1;
        #1 check(bias_en, 1, "en pulse between edges: bias_en follows");
        #299 en = 0;
        #1 expect_off("en pulse between edges: after it");
        for (int k = 1; k <= LAST + 3; k++) begin
            edge_k();
            expect_off($sformatf("after an en pulse between edges, edge %0d", k));
        end
        rises(0, 0, "en pulse between edges");
        // (b) from idle, high across one rising edge
        mid();
        mark();
        en = 1;
        #(period * 0.9) en = 0;            // after edge 1
        #1 expect_off("en pulse across an edge: after it");
        for (int k = 1; k <= LAST + 3; k++) begin
            edge_k();
            expect_off($sformatf("after an en pulse across an edge, edge %0d", k));
        end
        rises(0, 0, "en pulse across an edge");
        // (c) running, low between edges: a full restart when it ends
        mid();
        en = 1;
        for (int k = 1; k <= LAST + 3; k++) edge_k();
        check(rdy, 1, "before an en low pulse: rdy");
        mid();
        mark();
        en = 0;
        #1 expect_off("en low pulse between edges: at once");
        #299 en = 1;
        expect_start("after an en low pulse between edges", wide);
        rises(1, 1, "en low pulse between edges");
        // (d) running, low across one rising edge
        mid();
        mark();
        en = 0;
        #1 expect_off("en low pulse across an edge: at once");
        #(period * 0.9) en = 1;            // after edge 1
        expect_start("after an en low pulse across an edge", wide);
        rises(1, 1, "en low pulse across an edge");

        // 10. en at a clk edge (same time step): falls: all low; rises: the first flop takes it at that
        //     edge or the next, so ph_en after the 1st or 2nd edge that follows, rdy 32 edges after ph_en
        @(posedge clk);
        en = 0;
        #1 expect_off("en falls at a clk edge");
        mark();
        repeat (2) edge_k();
        @(posedge clk);
        en = 1;
        begin
            kp = 0;
            kr = 0;
            for (int k = 1; k <= LAST + 4; k++) begin
                edge_k();
                if (ph_en === 1'b1 && kp == 0) kp = k;
                if (rdy === 1'b1 && kr == 0) kr = k;
            end
            checks++;
            if (!(kp == 1 || kp == 2) || kr != kp + WAIT) begin
                failures++;
                $display("FAIL %t: en rising at a clk edge: ph_en after edge %0d, rdy after %0d", $realtime, kp, kr);
            end
        end
        rises(1, 1, "en at a clk edge");

        // 11. wide pulses shorter than a cycle while running
        // (a) between edges, seen by no clk edge: rdy low and bias_wide high while it lasts, nothing after
        restart("narrow again", 0);
        mid();
        mark();
        wide = 1;
        #1;
        check(rdy, 0, "wide pulse between edges: rdy low at once");
        check(bias_wide, 1, "wide pulse between edges: bias_wide high at once");
        #299 wide = 0;
        #1;
        check(bias_wide, 0, "after a wide pulse between edges: bias_wide low");
        for (int k = 1; k <= 5; k++) begin
            edge_k();
            check(bias_wide, 0, $sformatf("after a wide pulse between edges: bias_wide, edge %0d", k));
            check(rdy, 1, $sformatf("after a wide pulse between edges: rdy, edge %0d", k));
        end
        rises(1, 0, "wide pulse between edges");
        // (b) across one rising edge: the first flop sees it, so the count restarts; the last
        //     synchronised change is at edge 3 (back to narrow), rdy back after edge 3 + WAIT
        mid();
        mark();
        wide = 1;
        #(period * 0.9) wide = 0;          // after edge 1
        #1;
        check(rdy, 0, "after a wide pulse across an edge: rdy low");
        for (int k = 2; k <= LAST + 4; k++) begin
            edge_k();
            check(rdy, k >= LAST + 1, $sformatf("after a wide pulse across an edge: rdy after edge %0d", k));
            check(bias_wide, k == 2, $sformatf("after a wide pulse across an edge: bias_wide after edge %0d", k));
        end
        rises(1, 0, "wide pulse across an edge");
        // (c) across two rising edges: the second flop has it at edge 2 and loses it at edge 4, the last
        //     synchronised change; rdy back after edge 4 + WAIT
        mid();
        mark();
        wide = 1;
        #(period * 1.9) wide = 0;          // after edge 2
        #1;
        check(rdy, 0, "after a wide pulse across two edges: rdy low");
        check(bias_wide, 1, "after a wide pulse across two edges: bias_wide kept high");
        for (int k = 3; k <= LAST + 5; k++) begin
            edge_k();
            check(rdy, k >= LAST + 2, $sformatf("after a wide pulse across two edges: rdy after edge %0d", k));
            check(bias_wide, k < 4, $sformatf("after a wide pulse across two edges: bias_wide after edge %0d", k));
        end
        rises(1, 0, "wide pulse across two edges");

        // 12. a range change during the start-up count: the count restarts, rdy 32 edges after the
        //     synchronised change
        mid();
        en = 0;
        wide = 0;
        mid();
        mark();
        en = 1;
        for (int k = 1; k <= 12; k++) edge_k();
        check(ph_en, 1, "start-up count: ph_en");
        mid();
        wide = 1;
        expect_change("narrow to wide during the start-up count", 1);
        rises(1, 1, "range change during the count");

        // 13. wide changed while en is low: bias_wide follows the pin, the rest stays low
        mid();
        en = 0;
        mid();
        mark();
        wide = 0;
        #1;
        check(bias_wide, 0, "wide falls, en low: bias_wide follows");
        expect_off("wide falls, en low");
        edge_k();
        wide = 1;
        #1;
        check(bias_wide, 1, "wide rises, en low: bias_wide follows");
        expect_off("wide rises, en low");
        repeat (5) edge_k();
        expect_off("wide high, en low, 5 edges");
        rises(0, 0, "wide while en low");

        $display("ctrl_tb: end, checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

    initial begin
        #20ms;
        $display("ctrl_tb: time-out at %t, checks = %0d, failures = %0d", $realtime, checks, failures);
        $finish;
    end
endmodule
