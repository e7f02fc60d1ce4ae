// DIETRA real-number model: the 15 current comparators as equations, the project's encoder
// as RTL.
//
// Comparator k (k = 0..14) compares copy k of the input current with a sink group of 2k+1
// half-LSB units, so the pin current at which T[k] rises is
//
//     T_k = ((2k+1) beta I_REF/2 + dI_k) / alpha(T_k)
//
//   alpha(I)  input-to-copy ratio: current of a copy over the current into the input block,
//             tabulated against the pin current in LSB (I / I_REF) and interpolated linearly
//             (held flat beyond the table's ends). The equation is implicit in T_k; it is
//             solved by fixed-point iteration, alpha varying by a few percent over the range.
//   beta      one half-LSB unit's current over I_REF/2, one figure for every group.
//   dI_k      comparator k's trip offset, in LSB (dI_k / I_REF).
// The structure (2k+1 units in group k, 15 comparators, the encoder) is the model's own and
// never fitted. t[k] = (i_anode > T_k) feeds the project's encoder (rtl/dietra_encoder.sv).
//
// Where the parameters come from (benches/model_bench.py, at the corner and I_REF of the run,
// on the netlists that signoff supplies: the array extracted from its layout, the input
// block and the gain stages as schematics):
//   - VM_k, the gain stage's trip: 15 dietra_gain stages, DC sweep of IN; VM_k is IN where
//     OUT crosses VDD/2 (the level at which the ramp bench reads T[k]).
//   - dietra_input driving dietra_array, I_REF through the benches' pin model, every C[k]
//     held at VM_k by a source, DC sweep of the input current from zero. The source on C[k]
//     carries copy k minus group k: at zero input it is group k's sink S_k at INV1's trip
//     level; its change from zero input is copy k's current alone (the group cancels).
//   - beta = (S_1 - S_0) / I_REF: two units' current. The fixed extra sink of every group
//     (the pedestal sink XP[k], one unit, and the keeper's and clamp's shares at the trip)
//     cancels in it. Only groups 0 and 1 enter any parameter, so a group short of a unit
//     (or with one too many) shows as a gap between model and transistors.
//   - alpha(I): mean over the 15 copies of copy current over input current at a few input
//     currents, tabulated against the pin current (the input less the pedestal, below).
//   - dI_k, what the 2k+1 structure leaves out:
//       s0 (1 - alpha(T_k)): the pedestal's residual. dietra_core feeds a pedestal into ANODE
//       from a device equal to XP[k]; the model takes it equal to s0 = S_0/I_REF - beta/2
//       (group 0's sink less one unit) and so in pin current the group's extra sink s0
//       leaves s0 (1 - alpha) after the input ratio;
//       S_k (alpha(T_k) / alpha_k(T_k) - 1): copy k's own ratio alpha_k at its trip against
//       the common alpha, S_k = (2k+1) beta/2 + s0 the model's own group current.
//     The gain stage's trip enters through VM_k (copy and sink currents at that level).
// Not modelled: the ramp's dynamic lag (the PB pole behind the bench's slow ramp, about
// 0.02 LSB at 5 uA) and the pedestal's own mismatch.
// Defaults (no parameter file): alpha 1, beta 1, dI_k 0, i.e. T_k = (k + 0.5) I_REF.
//
// Parameter file (plusarg +dietra_params=FILE), whitespace-separated, read with $fscanf:
//     dietra_model_params 1
//     beta  B
//     alpha N  X1 A1  X2 A2 ...  XN AN     (X in LSB, ascending; 1 <= N <= 32)
//     di    D0 D1 ... D14                  (LSB)
//     end
// A missing word, a garbled number or a value out of its range is a $fatal.
//
// Icarus Verilog (-g2012) takes `input real` ports as written here.

module dietra_model (
    input  real        i_anode,   // current into the ANODE pin, A
    input  real        i_ref,     // I_REF, A (one LSB)
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] code
);

    localparam int NCMP = 15;
    localparam int NALPHA_MAX = 32;

    real         beta;
    real         di    [0:NCMP-1];        // dI_k, LSB
    real         ax    [0:NALPHA_MAX-1];  // alpha table: pin current, LSB
    real         ay    [0:NALPHA_MAX-1];  // alpha table: ratio
    int          na;
    real         th_lsb[0:NCMP-1];        // T_k / I_REF
    real         th    [0:NCMP-1];        // T_k, A (visible to benches)
    logic [14:0] t;                       // thermometer
    logic        ready;

    // alpha at pin current x (LSB): linear interpolation, flat beyond the ends
    function automatic real alpha_at(input real x);
        int j;
        if (na == 1 || x <= ax[0]) return ay[0];
        if (x >= ax[na-1]) return ay[na-1];
        for (j = 1; j < na; j++)
            if (x <= ax[j])
                return ay[j-1] + (ay[j] - ay[j-1]) * (x - ax[j-1]) / (ax[j] - ax[j-1]);
        return ay[na-1];
    endfunction

    task automatic solve_thresholds;
        real x;
        for (int k = 0; k < NCMP; k++) begin
            x = k + 0.5;
            repeat (20) x = ((2*k + 1) * beta / 2.0 + di[k]) / alpha_at(x);
            th_lsb[k] = x;
        end
    endtask

    task automatic read_params(input string fname);
        int    fd, n, ver;
        reg [8*32-1:0] word;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "dietra_model: cannot open parameter file %0s", fname);
        n = $fscanf(fd, "%s %d", word, ver);
        if (n != 2 || word != "dietra_model_params" || ver != 1)
            $fatal(1, "dietra_model: %0s: no 'dietra_model_params 1' header", fname);
        n = $fscanf(fd, "%s %f", word, beta);
        if (n != 2 || word != "beta" || !(beta > 0.5 && beta < 2.0))
            $fatal(1, "dietra_model: %0s: bad or missing beta", fname);
        n = $fscanf(fd, "%s %d", word, na);
        if (n != 2 || word != "alpha" || na < 1 || na > NALPHA_MAX)
            $fatal(1, "dietra_model: %0s: bad or missing alpha count", fname);
        for (int j = 0; j < na; j++) begin
            n = $fscanf(fd, "%f %f", ax[j], ay[j]);
            if (n != 2 || !(ay[j] > 0.5 && ay[j] < 2.0) || (j > 0 && !(ax[j] > ax[j-1])))
                $fatal(1, "dietra_model: %0s: bad alpha point %0d", fname, j);
        end
        n = $fscanf(fd, "%s", word);
        if (n != 1 || word != "di")
            $fatal(1, "dietra_model: %0s: no 'di' line", fname);
        for (int k = 0; k < NCMP; k++) begin
            n = $fscanf(fd, "%f", di[k]);
            if (n != 1 || !(di[k] > -2.0 && di[k] < 2.0))
                $fatal(1, "dietra_model: %0s: bad or missing dI_%0d", fname, k);
        end
        n = $fscanf(fd, "%s", word);
        if (n != 1 || word != "end")
            $fatal(1, "dietra_model: %0s: no 'end' after dI_14", fname);
        $fclose(fd);
    endtask

    initial begin
        string fname;
        ready = 1'b0;
        beta = 1.0;
        na = 1; ax[0] = 0.0; ay[0] = 1.0;
        for (int k = 0; k < NCMP; k++) di[k] = 0.0;
        if ($value$plusargs("dietra_params=%s", fname)) read_params(fname);
        solve_thresholds();
        ready = 1'b1;
    end

    // thresholds in amperes follow I_REF
    always @(i_ref or ready)
        if (ready)
            for (int k = 0; k < NCMP; k++) th[k] = th_lsb[k] * i_ref;

    // the 15 comparators
    always @(i_anode or i_ref or ready)
        if (ready)
            for (int k = 0; k < NCMP; k++) t[k] = (i_anode > th_lsb[k] * i_ref);
        else
            t = '0;

    dietra_encoder u_enc (
        .clk   (clk),
        .rst_n (rst_n),
        .t     (t),
        .code  (code)
    );

endmodule
