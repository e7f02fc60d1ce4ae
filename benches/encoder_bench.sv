// DIETRA encoder bench: the real-number model (model/dietra_model.sv, ideal thresholds at its
// defaults) around the encoder RTL (rtl/dietra_encoder.sv, instance u_enc), self-checking.
// Run by benches/encoder_bench.sh (Icarus: iverilog -g2012, vvp); at the typical corner only,
// as no transistor corner bears on logic.
//
// The expected code comes from the bench's own reference, never from the encoder: the count
// of the ideal thresholds (k + 0.5) I_REF, k = 0..14, below the input, registered on CLK's
// rising edge (one clock of latency) and cleared at once by RST_N low. After RST_N rises the
// reference lets two rising edges pass (the reset synchroniser's) with the code held at 0 and
// registers again from the third. A release right at a rising edge may be taken by that edge
// or by the next one (the synchroniser's first flop decides): the reference then carries both
// readings, CODE must match one of them at every check, and the same one at every check until
// the two agree again. CODE is compared with the reference at every falling edge (mid-cycle,
// 100 ns after the edge at 5 MHz), and 1 ns after each reset assertion, where the register
// and the synchroniser must be cleared too. Inputs change 20 ns after a falling edge.
//
// Input sequences, each at I_REF = 5 uA and 20 uA:
//   model     its th[0:14] at the defaults equal the ideal thresholds within 1e-6 LSB
//   levels    mid-code (c LSB, c = 0..16), then 0.05 LSB either side of each threshold, up and
//             down
//   steps     every ordered pair of mid-code levels, up and down, one clock each
//   ramps     -0.49 -> 16.51 LSB and back, 0.02 LSB a clock (no level falls on a threshold)
//   overrange 32 LSB (twice full scale) and dark (0 A)
//   reset     RST_N low 37 ns after an edge while converting (CODE, the register and the
//             synchroniser checked 1 ns later), held over two edges, released 63 ns after an
//             edge (between edges) or right at a rising edge, at 3, 9 and 15 LSB; then four
//             levels, of which the first two fall on the synchroniser's edges (CODE 0) and the
//             third edge after the release converts again
//   bubbles   forced on the model's thermometer (dut.u_enc.t) for one edge: a lone 0 one
//             place below the top (a comparator caught mid-swing), made both as a stray 1 two
//             places above the input's n ones (reference n, the input's code) and as a 0 under
//             the top one of n ones (reference n - 2). Reference: the bottom run of ones (the
//             3-input AND drops the lone top 1), never a wild code
//   known     a lone 0 two places below the top: the architecture's known limit (the AND keeps
//             two one-hots). Listed, neither a check nor a failure
//   random    seeded (fixed seed): uniform levels -0.5..17 LSB and levels within 0.05 LSB of a
//             random threshold
//
// Prints: failures (row logic_bench, at most 0), checks (the number made), known_limits,
// then 'encoder_bench: done'. A failure line reads 'fail at T ns: ...' (the first 20 only).
`timescale 1ns / 1ps

module encoder_bench;

    localparam real T_CLK = 200.0;        // ns, 5 MS/s
    localparam int  N_RANDOM = 3000;      // random levels at each I_REF
    localparam int  SEED0 = 20261224;     // fixed seed

    real        i_anode, i_ref;
    logic       clk = 1'b0, rst_n = 1'b0;   // in reset from the start
    logic [3:0] code;

    dietra_model dut (.i_anode(i_anode), .i_ref(i_ref), .clk(clk), .rst_n(rst_n), .code(code));

    int checks = 0, failures = 0, known_limits = 0;
    int seed = SEED0;

    // ---------------------------------------------------------------- the bench's reference
    logic        forced = 0;              // a pattern is forced on the model's thermometer
    logic [14:0] forced_t = '0;

    // Count of the ideal thresholds below the input (the bench's own, not the model's th[]).
    function automatic int count_below(real i_in, real iref);
        int n = 0;
        for (int k = 0; k < 15; k++) if (i_in > (k + 0.5) * iref) n++;
        return n;
    endfunction

    // What a thermometer pattern must give, as class * 16 + code: class 0 = checked,
    // 1 = known limit, 2 = a pattern outside the bench's classes (a bench error, a failure).
    function automatic int classify(logic [14:0] p);
        int top = -1, zeros = 0, z = -1;
        for (int k = 0; k < 15; k++) if (p[k]) top = k;
        for (int k = 0; k < top; k++) if (!p[k]) begin zeros++; z = k; end
        if (zeros == 0) return top + 1;                         // clean: count of ones
        if (zeros == 1 && z == top - 1) return z;               // bubble next to the top
        if (zeros == 1) return 16;                              // lone 0 >= 2 below the top
        return 32;
    endfunction

    int  ref_next, ref_code;              // expected code now (after the last edge)
    int  cls_next, ref_class;
    logic [14:0] pat_next, ref_pat;
    real         ref_in_lsb;              // the input sampled by the last edge, LSB
    // The same, had a release right at an edge been taken one edge later (the late reading);
    // equal to the above except just after such a release.
    int  ref_code_l, ref_class_l;
    logic [14:0] ref_pat_l;
    int  edges_e, edges_l;                // rising edges since the release, counted to 2
    realtime t_release = -1.0;            // when RST_N last rose
    int  reading = 0;                     // after a release at an edge: 0 not yet told, 1 the
                                          // edge itself took it, 2 the next edge did

    always @* begin
        if (forced) begin
            ref_next = classify(forced_t) % 16;
            cls_next = classify(forced_t) / 16;
            pat_next = forced_t;
        end else begin
            ref_next = count_below(i_anode, i_ref);
            cls_next = 0;
            pat_next = '0;
        end
    end

    // RST_N low clears the reference at once.
    always @(negedge rst_n) begin
        ref_code = 0; ref_class = 0; ref_pat = '0; edges_e = 0;
        ref_code_l = 0; ref_class_l = 0; ref_pat_l = '0; edges_l = 0;
    end

    always @(posedge rst_n) begin
        t_release = $realtime;
        reading = 0;
    end

    // Each rising edge, read 1 ps after it so that a release in the same time step is seen
    // whatever the order of the two events (the inputs never change within 20 ns of an edge).
    // Early reading: a release at this very edge is taken by it; late: by the next edge.
    always @(posedge clk) begin
        realtime t_edge;
        t_edge = $realtime;
        #0.001;
        if (rst_n === 1'b1) begin
            if (edges_e < 2) edges_e++;
            else begin ref_code = ref_next; ref_class = cls_next; ref_pat = pat_next; end
            if (t_release == t_edge) ;   // late reading: this edge is still in reset
            else if (edges_l < 2) edges_l++;
            else begin ref_code_l = ref_next; ref_class_l = cls_next; ref_pat_l = pat_next; end
            ref_in_lsb = i_anode / i_ref;
        end
    end

    task automatic report_fail(string what);
        failures++;
        if (failures <= 20) $display("fail at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_now(string where);
        if (ref_class == 1 || ref_class_l == 1) begin
            known_limits++;
            $display("known limit at %0.1f ns: thermometer %015b gives code %0d, input %0.2f LSB (lone 0 two places below the top)",
                     $realtime, ref_pat, code, ref_in_lsb);
        end else if (ref_class == 2 || ref_class_l == 2) begin
            report_fail($sformatf("%s: forced thermometer %015b is outside the bench's classes", where, ref_pat));
        end else if (ref_code == ref_code_l) begin
            checks++;
            if (code !== 4'(ref_code))
                report_fail($sformatf("%s: code %b, expected %0d (I_REF %0.0f uA, input %0.4f LSB, rst_n %b)",
                                      where, code, ref_code, i_ref * 1e6, i_anode / i_ref, rst_n));
        end else begin
            // just after a release at an edge: either reading, the same one throughout
            checks++;
            if (code === 4'(ref_code) && reading != 2) begin
                if (reading == 0)
                    $display("release at an edge at %0.1f ns: taken by that edge (code %0d, not %0d)",
                             t_release, ref_code, ref_code_l);
                reading = 1;
            end else if (code === 4'(ref_code_l) && reading != 1) begin
                if (reading == 0)
                    $display("release at an edge at %0.1f ns: taken by the next edge (code %0d, not %0d)",
                             t_release, ref_code_l, ref_code);
                reading = 2;
            end else
                report_fail($sformatf("%s, release at an edge: code %b, expected %0d (taken by that edge) or %0d (by the next)%s",
                                      where, code, ref_code, ref_code_l,
                                      reading == 1 ? ", and the edge itself took it before" :
                                      reading == 2 ? ", and the next edge took it before" : ""));
        end
    endtask

    // 1 ns after RST_N falls: CODE is checked by check_now; the register and the synchroniser
    // must be cleared too (no edge has come since).
    task automatic check_cleared(string where);
        checks++;
        if (dut.u_enc.t_q !== '0 || dut.u_enc.rst_sync !== '0)
            report_fail($sformatf("%s: register %015b, synchroniser %02b, expected all 0",
                                  where, dut.u_enc.t_q, dut.u_enc.rst_sync));
    endtask

    // Mid-cycle check after every edge.
    always @(negedge clk) check_now("mid-cycle");

    // ---------------------------------------------------------------- stimulus
    initial forever #(T_CLK / 2) clk = ~clk;

    // One clock at a level (in LSB of the present I_REF): set 20 ns after a falling edge,
    // sampled by the next rising edge, checked at the falling edge after it.
    task automatic level(real lsb);
        @(negedge clk); #20;
        i_anode = lsb * i_ref;
    endtask

    task automatic level_a(real amps);
        @(negedge clk); #20;
        i_anode = amps;
    endtask

    function automatic real urand();  // 0..1, from the fixed seed
        return real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    task automatic bubble(logic [14:0] p, real lsb);
        @(negedge clk); #20;
        i_anode = lsb * i_ref;
        forced_t = p;
        forced = 1;
        force dut.u_enc.t = forced_t;
        @(negedge clk); #20;              // sampled once, checked at the next falling edge
        release dut.u_enc.t;
        forced = 0;
    endtask

    task automatic suite(real iref);
        i_ref = iref;
        // the model's thresholds at its defaults are the ideal ones
        #1;
        for (int k = 0; k < 15; k++) begin
            checks++;
            if (dut.th[k] > (k + 0.5 + 1e-6) * iref || dut.th[k] < (k + 0.5 - 1e-6) * iref)
                report_fail($sformatf("model threshold %0d at %0.6f LSB, expected %0.1f", k, dut.th[k] / iref, k + 0.5));
        end
        // levels: mid-code, then each threshold +-0.05 LSB, up and down
        for (int c = 0; c <= 16; c++) level(c);
        for (int k = 0; k < 15; k++) begin level(k + 0.45); level(k + 0.55); end
        for (int k = 14; k >= 0; k--) begin level(k + 0.55); level(k + 0.45); end
        // steps: every ordered pair of mid-code levels
        for (int a = 0; a < 16; a++)
            for (int b = 0; b < 16; b++)
                if (a != b) begin level(a); level(b); end
        // ramps
        for (int s = 0; s <= 850; s++) level(-0.49 + 0.02 * s);
        for (int s = 850; s >= 0; s--) level(-0.49 + 0.02 * s);
        // overrange and dark
        level(32); level(32); level(0); level(32); level(7); level(32); level(0); level(0);
        level_a(0.0); level_a(0.0);
        // reset during conversion; released between edges, then right at an edge
        for (int c = 3; c <= 15; c += 6)
            for (int at_edge = 0; at_edge <= 1; at_edge++) begin
                level(c); level(c);
                @(posedge clk); #37;
                rst_n = 0;
                #1 check_now("1 ns after RST_N fell");
                check_cleared("1 ns after RST_N fell");
                level(c + 0.2); level(c + 0.2);
                @(posedge clk);
                if (at_edge) rst_n = 1;       // in the edge's own time step
                else begin #63; rst_n = 1; end
                // two levels on the synchroniser's edges (CODE 0), then converting again
                level(c - 1); level(c + 1); level(c); level(c - 2);
            end
        // bubbles next to the top, forced on the model's thermometer
        for (int n = 0; n <= 13; n++) bubble(((15'd1 << n) - 1) | (15'd1 << (n + 1)), n);  // stray 1 above
        for (int n = 2; n <= 15; n++) bubble(((15'd1 << n) - 1) & ~(15'd1 << (n - 2)), n); // 0 under the top
        // known limit: a lone 0 two places below the top
        // (input at 4, 5, 8, 12 and 14 LSB: the two one-hots' OR differs from the input's code)
        for (int j = 0; j < 5; j++) begin
            int n = (j == 0) ? 4 : (j == 1) ? 5 : (j == 2) ? 8 : (j == 3) ? 12 : 14;
            bubble(((15'd1 << n) - 1) & ~(15'd1 << (n - 3)), n);
        end
        level(0);
        // seeded random levels
        for (int r = 0; r < N_RANDOM; r++) begin
            if (r % 2 == 0) level(-0.5 + 17.5 * urand());
            else begin
                int k = $unsigned($random(seed)) % 15;
                level(k + 0.5 + (urand() < 0.5 ? -1 : 1) * 0.05 * urand());
            end
        end
        level(0); level(0);
    endtask

    initial begin
        i_ref = 5e-6;
        i_anode = 3.0 * i_ref;            // in reset, with an input present
        #1 check_now("1 ns after start, in reset");
        repeat (2) @(posedge clk);
        #50 rst_n = 1;
        suite(5e-6);
        suite(20e-6);
        @(negedge clk); #1;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("known_limits = %0d", known_limits);
        $display("encoder_bench: done");
        $finish;
    end

    // A bench that does not end within its count of clocks has failed: no figures.
    initial begin
        #(T_CLK * 40000);
        $display("encoder_bench: did not finish within 40000 clocks");
        $finish;
    end

endmodule
