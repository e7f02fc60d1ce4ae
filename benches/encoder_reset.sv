// DIETRA encoder reset test (Icarus): every input unknown before reset; once RST_N is low,
// every CODE bit must be 0 or 1, whatever CLK and T do; then the reset synchroniser's
// sequence. Run by benches/encoder_reset.sh on the RTL, on the synthesised kit-cell netlist
// and on the flow's routed kit-cell netlist (same module name and ports).
//
// Part 1, reset from unknown:
//   0 ns        CLK, RST_N and T[14:0] all x
//   20 ns       RST_N falls (and stays low); CLK and T stay x
//   60..180 ns  CLK runs (40 ns a period: the register only sees edges), T x
//   180..460 ns T all ones, then 005F (a bubble), then 00FF, CLK running
//   460..500 ns CLK and T back to x
// Part 2, the synchroniser (from 500 ns, CLK running at 40 ns a period, rising edges 20 ns
// into each period, T known), each step checked against what the encoder must read:
//   a  release between edges: RST_N low over two edges with T = 00FF (CODE 0), released
//      10 ns after a rising edge; CODE 0 after the first and the second edge after the
//      release (the synchroniser's), 8 after the third; T = 001F, 5 after the fourth
//   b  reset asserted mid-conversion: T = 3FFF, CODE 14; RST_N falls 5 ns after a rising
//      edge: 10 ns later (no edge between) CODE is 0 and the register and the synchroniser
//      are cleared; held over two edges (CODE 0); released between edges: 0, 0, then 14
//   c  release right at a rising edge (RST_N rises in the edge's own time step), T = 0007:
//      after that edge and the next CODE is 0; after the second it may read 3 (the edge
//      itself took the release) or 0 (the next one did); after the third it reads 3
// Each check reads CODE 15 ns after a rising edge (the kit models' flops switch 1 ns after
// their edge, their gates at once), 5 ns after a release, or 10 ns after RST_N falls (CODE,
// the register and the synchroniser).
// CODE is also sampled every 5 ns from 7.5 ns after RST_N first falls to the end: half-way
// between the stimulus' steps, which all fall on a 5 ns grid, so no sample races an edge.
// Prints: unknown_outputs (CODE bits that were x or z at any sample, 0..4; row logic_reset),
// nonzero_outputs (bits at 1 while RST_N had been low for 5 ns or more: CODE is 0 in reset),
// unknown_register_bits (bits of the thermometer register ever unknown at a sample, 0..15),
// unknown_sync_bits (bits of the synchroniser ever unknown at a sample, 0..2),
// sync_errors (part 2's checks that failed), sync_checks (part 2's checks made),
// samples, then 'encoder_reset: done'. A failed check prints 'sync error at T ns: ...'; the
// release at an edge prints which edge took it.
// The register and the synchroniser are read by name: t_q and rst_sync (vectors) in the RTL
// and the synthesised netlist; with ROUTED_NAMES defined, the routed netlist's scalar nets
// \t_q[k] and \rst_sync[k] (the flow keeps the flops' output nets' names).
`timescale 1ns / 1ps

module encoder_reset;

    logic        clk, rst_n;
    logic [14:0] t;
    wire  [3:0]  code;

    dietra_encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));

`ifdef ROUTED_NAMES
    wire [14:0] reg_q = {dut.\t_q[14] , dut.\t_q[13] , dut.\t_q[12] , dut.\t_q[11] ,
                         dut.\t_q[10] , dut.\t_q[9] , dut.\t_q[8] , dut.\t_q[7] , dut.\t_q[6] ,
                         dut.\t_q[5] , dut.\t_q[4] , dut.\t_q[3] , dut.\t_q[2] , dut.\t_q[1] ,
                         dut.\t_q[0] };
    wire [1:0]  sync_q = {dut.\rst_sync[1] , dut.\rst_sync[0] };
`else
    wire [14:0] reg_q = dut.t_q;
    wire [1:0]  sync_q = dut.rst_sync;
`endif

    logic [3:0] unknown = '0, high = '0;
    logic [14:0] unknown_q = '0;
    logic [1:0] unknown_s = '0;
    int samples = 0, sync_errors = 0, sync_checks = 0;
    bit in_reset = 0, finished = 0;
    realtime t_fall = 0.0;

    always @(negedge rst_n) t_fall = $realtime;

    // sample every 5 ns once RST_N has fallen (first sample 7.5 ns after it), to the end
    initial begin
        wait (in_reset);
        #2.5;
        while (!finished) begin
            #5;
            samples++;
            for (int b = 0; b < 4; b++) begin
                if (code[b] !== 1'b0 && code[b] !== 1'b1) unknown[b] = 1'b1;
                else if (code[b] === 1'b1 && rst_n === 1'b0 && $realtime - t_fall >= 5.0)
                    high[b] = 1'b1;
            end
            // The RTL's ROM (if (h[c])) reads an unknown one-hot as 0, so CODE alone can't
            // show an unreset register there: the register and the synchroniser are read too.
            for (int k = 0; k < 15; k++)
                if (reg_q[k] !== 1'b0 && reg_q[k] !== 1'b1) unknown_q[k] = 1'b1;
            for (int k = 0; k < 2; k++)
                if (sync_q[k] !== 1'b0 && sync_q[k] !== 1'b1) unknown_s[k] = 1'b1;
        end
    end

    task automatic sync_error(string what);
        sync_errors++;
        if (sync_errors <= 20) $display("sync error at %0.1f ns: %s", $realtime, what);
    endtask

    // CODE must read want now (and, if cleared, the register and the synchroniser be 0)
    task automatic expect_code(int want, string where, bit cleared = 0);
        sync_checks++;
        if (code !== 4'(want))
            sync_error($sformatf("%s: code %b, expected %0d", where, code, want));
        if (cleared) begin
            sync_checks++;
            if (reg_q !== '0 || sync_q !== '0)
                sync_error($sformatf("%s: register %015b, synchroniser %02b, expected all 0",
                                     where, reg_q, sync_q));
        end
    endtask

    // one period: CLK low 20 ns, rising edge, high 20 ns; CODE read 15 ns after the edge
    task automatic period(int want, string where);
        clk = 1'b0; #20 clk = 1'b1;
        #15 expect_code(want, {where, ", 15 ns after the edge"});
        #5;
    endtask

    initial begin
        clk = 1'bx; rst_n = 1'bx; t = 'x;
        #20 rst_n = 1'b0; in_reset = 1;
        #40;
        // part 1: a running clock with T unknown, then known patterns, RST_N held low
        repeat (3) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = '1;
        repeat (2) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = 15'h005f;
        repeat (2) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = 15'h00ff;
        repeat (3) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        clk = 1'bx; t = 'x;
        #40;

        // part 2a: release between edges
        t = 15'h00ff;
        period(0, "a: in reset, edge 1");
        period(0, "a: in reset, edge 2");
        clk = 1'b0; #20 clk = 1'b1;
        #10 rst_n = 1'b1;                               // 10 ns after the edge
        #5 expect_code(0, "a: 5 ns after the release");
        #5;
        period(0, "a: first edge after the release (synchroniser)");
        period(0, "a: second edge after the release (synchroniser)");
        period(8, "a: third edge after the release (00FF)");
        t = 15'h001f;
        period(5, "a: fourth edge after the release (001F)");

        // part 2b: reset asserted mid-conversion, released between edges
        t = 15'h3fff;
        period(14, "b: converting (3FFF)");
        clk = 1'b0; #20 clk = 1'b1;
        #5 rst_n = 1'b0;                                // 5 ns after the edge
        #10 expect_code(0, "b: 10 ns after RST_N fell, no edge since", 1);
        #5;
        period(0, "b: in reset, edge 1");
        period(0, "b: in reset, edge 2");
        clk = 1'b0; #20 clk = 1'b1;
        #10 rst_n = 1'b1;
        #10;
        period(0, "b: first edge after the release (synchroniser)");
        period(0, "b: second edge after the release (synchroniser)");
        period(14, "b: third edge after the release (3FFF)");

        // part 2c: release right at a rising edge
        rst_n = 1'b0;
        #20;
        t = 15'h0007;
        period(0, "c: in reset, edge 1");
        clk = 1'b0; #20;
        clk = 1'b1; rst_n = 1'b1;                       // the same time step
        #15 expect_code(0, "c: the edge of the release");
        #5;
        period(0, "c: first edge after the release");
        clk = 1'b0; #20 clk = 1'b1;
        #15 begin
            sync_checks++;
            if (code === 4'd3) $display("release at an edge: taken by that edge (code 3 after its second successor)");
            else if (code === 4'd0) $display("release at an edge: taken by the next edge (code 0 after the edge's second successor)");
            else sync_error($sformatf("c: second edge after the release: code %b, expected 3 or 0", code));
        end
        #5;
        period(3, "c: third edge after the release (0007)");

        finished = 1;
        #5;
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("nonzero_outputs = %0d", $countones(high));
        $display("unknown_register_bits = %0d", $countones(unknown_q));
        $display("unknown_sync_bits = %0d", $countones(unknown_s));
        $display("sync_errors = %0d", sync_errors);
        $display("sync_checks = %0d", sync_checks);
        $display("samples = %0d", samples);
        $display("encoder_reset: done");
        $finish;
    end

    // a run that does not finish within its time has failed: no figures
    initial begin
        #10000;
        $display("encoder_reset: did not finish");
        $finish;
    end

endmodule
