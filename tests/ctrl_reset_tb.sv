// ctrl_reset_tb: reset test of mudlark_ctrl in Icarus (the specification's "reset test that
// fails on any unknown output").  Every output is sampled, bit by bit, as 0 or 1:
//   1. from power-up: rst_n unknown, then low with no reference edge yet (asynchronous reset),
//      then over 20 reference cycles in reset and 60 after its release, en low; the analog
//      inputs fb, early, count driven (0);
//   2. the same with fb, early and count undriven (z) and the bus's paddr, pwdata, pwrite,
//      penable unknown while psel is low;
//   3. fb, early, count undriven while the logic starts (en high): the 36 cycles of BIAS and
//      DCO, before the ring runs and the divider is released (beyond them the loop reads
//      fb and count, which a running analog top drives);
//   4. a reset asserted in the middle of a start, between two reference edges;
//   5. a second instance whose rst_n is 0 from the first instant (a declaration's initial
//      value: no edge on it, as a simulation top may start): every output known from the
//      first reference edge on.
// Prints one line per output that was ever unknown, then "unknown_outputs = N" (the number of
// outputs ever unknown); exits with $fatal when N > 0.
`timescale 1ps / 1fs
module ctrl_reset_tb;
    localparam real T_REF = 40000.0;
    logic        ref_clk = 1'b0, rst_n, en;
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    wire  [31:0] prdata;
    wire         pready, pslverr;
    logic        fb_d, early_d;
    logic [9:0]  count_d;
    bit          drive = 1'b1;          // 0: fb, early, count undriven
    wire         fb    = drive ? fb_d : 1'bz;
    wire         early = drive ? early_d : 1'bz;
    wire  [9:0]  count = drive ? count_d : 10'bz;
    wire         bias_en, fast, dco_en, div_rst_n, frac_en, cnt_gate, cnt_clear, oe;
    wire         lock, lol, cal_fail;
    wire  [3:0]  band, d;
    wire  [11:0] fine;
    wire  [2:0]  n;

    mudlark_ctrl dut (.*);

    // 5: the same inputs, rst_n low from the first instant with no edge, released later
    logic        rst0_n = 1'b0;
    wire  [31:0] prdata0;
    wire         pready0, pslverr0, bias_en0, fast0, dco_en0, div_rst_n0, frac_en0, cnt_gate0;
    wire         cnt_clear0, oe0, lock0, lol0, cal_fail0;
    wire  [3:0]  band0, d0;
    wire  [11:0] fine0;
    wire  [2:0]  n0;
    mudlark_ctrl dut0 (
        .ref_clk, .rst_n(rst0_n), .en, .psel, .penable, .pwrite, .paddr, .pwdata,
        .prdata(prdata0), .pready(pready0), .pslverr(pslverr0), .fb, .early, .count,
        .bias_en(bias_en0), .fast(fast0), .dco_en(dco_en0), .band(band0), .fine(fine0), .d(d0),
        .n(n0), .frac_en(frac_en0), .div_rst_n(div_rst_n0), .cnt_gate(cnt_gate0),
        .cnt_clear(cnt_clear0), .oe(oe0), .lock(lock0), .lol(lol0), .cal_fail(cal_fail0)
    );
    int bad0 = 0, samples0 = 0;
    bit first_edge_seen = 1'b0;
    always @(posedge ref_clk) first_edge_seen <= 1'b1;
    always @(posedge ref_clk or negedge ref_clk) if (first_edge_seen) begin
        #1;
        samples0++;
        if ((^{prdata0, pready0, pslverr0, bias_en0, fast0, dco_en0, band0, fine0, d0, n0,
               frac_en0, div_rst_n0, cnt_gate0, cnt_clear0, oe0, lock0, lol0, cal_fail0}) === 1'bx) begin
            if (bad0 == 0) $display("  unknown output of the instance reset from the first instant, at %0.3f us",
                                    $realtime / 1.0e6);
            bad0++;
        end
    end
    initial #(T_REF * 30) rst0_n = 1'b1;

    bit ref_on = 1'b0;
    always #(T_REF / 2) if (ref_on) ref_clk = ~ref_clk;

    // outputs, each sampled as a whole port
    localparam int NOUT = 18;
    string names[NOUT] = '{"prdata", "pready", "pslverr", "bias_en", "fast", "dco_en", "band",
                           "fine", "d", "n", "frac_en", "div_rst_n", "cnt_gate", "cnt_clear",
                           "oe", "lock", "lol", "cal_fail"};
    int  bad[NOUT];
    int  samples = 0;
    string phase;
    function automatic bit unk(input logic [31:0] v);
        return (^v) === 1'bx;
    endfunction
    task automatic sample();
        logic [31:0] v[18];
        v[0] = prdata;  v[1] = pready;  v[2] = pslverr;  v[3] = bias_en;  v[4] = fast;
        v[5] = dco_en;  v[6] = band;  v[7] = fine;  v[8] = d;  v[9] = n;  v[10] = frac_en;
        v[11] = div_rst_n;  v[12] = cnt_gate;  v[13] = cnt_clear;  v[14] = oe;  v[15] = lock;
        v[16] = lol;  v[17] = cal_fail;
        // unused high bits of the narrow ports read 0 (zero-extended on assignment)
        for (int i = 0; i < 18; i++)
            if (unk(v[i])) begin
                if (bad[i] == 0) $display("  unknown %s in phase '%s' at %0.3f us", names[i], phase,
                                          $realtime / 1.0e6);
                bad[i]++;
            end
        samples++;
    endtask
    // sample on both reference edges (after the edge's updates) while a phase runs
    bit sampling = 1'b0;
    always @(posedge ref_clk or negedge ref_clk) if (sampling) begin #1 sample(); end

    task automatic idle_bus(input bit unknown_fields);
        psel = 1'b0;
        if (unknown_fields) begin
            penable = 1'bx; pwrite = 1'bx; paddr = 'x; pwdata = 'x;
        end else begin
            penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
        end
    endtask

    task automatic power_up(input string name, input bit drive_analog, input bit unknown_bus);
        phase = name;
        ref_on = 1'b0;
        ref_clk = 1'b0;
        sampling = 1'b0;
        drive = drive_analog;
        fb_d = 1'b0; early_d = 1'b0; count_d = '0;
        en = 1'b0;
        idle_bus(unknown_bus);
        rst_n = 1'bx;
        #(T_REF / 4);
        rst_n = 1'b0;                   // asynchronous: no reference edge yet
        #1 sample();
        #(T_REF / 4) sample();
        ref_on = 1'b1;
        sampling = 1'b1;
        repeat (20) @(posedge ref_clk);
        #(T_REF / 4) rst_n = 1'b1;
        repeat (60) @(posedge ref_clk);
    endtask

    initial begin
        int n_bad;
        for (int i = 0; i < NOUT; i++) bad[i] = 0;

        power_up("driven inputs", 1'b1, 1'b0);
        power_up("fb, early, count undriven; bus fields unknown", 1'b0, 1'b1);

        // 3: start with the analog inputs undriven: BIAS and DCO states
        phase = "start (BIAS, DCO) with fb, early, count undriven";
        @(negedge ref_clk) en = 1'b1;
        repeat (36) @(posedge ref_clk);
        #1 sample();

        // 4: reset between two edges in the middle of a start
        phase = "reset asserted mid-start";
        @(negedge ref_clk) en = 1'b0;
        drive = 1'b1;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk) en = 1'b1;
        repeat (30) @(posedge ref_clk);
        #(T_REF / 3) rst_n = 1'b0;
        #1 sample();
        repeat (10) @(posedge ref_clk);
        #(T_REF / 4) rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        sampling = 1'b0;
        #1 sample();

        n_bad = 0;
        if (bad0 != 0) begin
            n_bad++;
            $display("  instance reset from the first instant: unknown in %0d of %0d samples", bad0, samples0);
        end
        for (int i = 0; i < 18; i++) if (bad[i] != 0) begin
            n_bad++;
            $display("  %s unknown in %0d of %0d samples", names[i], bad[i], samples);
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", n_bad);
        if (n_bad != 0) $fatal(1, "ctrl_reset_tb: %0d outputs unknown", n_bad);
        $finish;
    end
endmodule
