// step_run: the model's phase-step response beside the loop bench's transistor step run (row
// model_match; the architecture, section 6). Driven by model/step.py, which says the plusargs:
//   +params=FILE +m=M +n=N +frac=F +band=B +fine=C +kp_trk=P +ki_trk=I +cycles=K
//   +place_ps=T (0: the first pass)
//
// The start is the transistor step run's: the loop open with the fine code held at the preset
// C (integrator C with zero fraction bits), the divider running, the reference placed against a
// running fb edge, then the loop closed in the tracking gear with its gains. Here the logic
// itself opens and closes the loop: its manual override with start-in-tracking (CTRL ovr,
// start_track; MAN band B, fine C; GAIN kp_trk P, ki_trk I, exponents as rtl/dlf.sv) runs
// BIAS -> DCO -> ARST -> TRACK; ARST releases the divider on a reference edge R0, and the next
// reference edge R1 takes the first decision (on the running fb) while the filter still loads
// its preset, so the code first moves at R1 + T_ref, one cycle after the decision, as in the
// transistor run, where the preset falls between its first and second reference edges.
//
// Between R0 and R1 the reference pauses (the model's hook ref_step_ps), so that R1 lands at
// place_ps, chosen by step.py against an fb edge of the first pass:
//   pass 1 (place_ps 0): the reference pauses 600 ns after R0 and every fb rise from R0 on is
//     printed as "F i t_ps tap" (tap: the selected tap, which launched that rise), with R0 as
//     "R0 t_ps"; the run ends there.
//   pass 2: R1 at place_ps; the model is deterministic (noise off) and nothing before R1
//     depends on the reference's pause, so fb's edges are those of pass 1, and R1 sits at the
//     chosen fb - ref. Each reference cycle k = 0 .. K-1 from R1 prints "E k fb-ref(ps) fine",
//     fine being the code in use during cycle k (set at its reference edge), then
//     "S asserts N" and "S ref_lost L" (the logic's reference-loss flag over the run).
// No line holds ' = '.
`timescale 1ps / 1fs
module step_run;
    mudlark_model m();
    integer mm, nn, fr, bb, cc, kp, ki, cycles, nf;
    real    place, t_r0, period;
    logic   err, lost;
    initial begin
        if (!$value$plusargs("m=%d", mm)) mm = 23;
        if (!$value$plusargs("n=%d", nn)) nn = 7;
        if (!$value$plusargs("frac=%d", fr)) fr = 1;
        if (!$value$plusargs("band=%d", bb)) begin $display("step_run: +band= missing"); $finish(1); end
        if (!$value$plusargs("fine=%d", cc)) begin $display("step_run: +fine= missing"); $finish(1); end
        if (!$value$plusargs("kp_trk=%d", kp)) begin $display("step_run: +kp_trk= missing"); $finish(1); end
        if (!$value$plusargs("ki_trk=%d", ki)) begin $display("step_run: +ki_trk= missing"); $finish(1); end
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 10;
        if (!$value$plusargs("place_ps=%f", place)) place = 0.0;
        m.noise_on = 1'b0;
        m.edges = 1'b0;                 // phase mode: mux_out and fb toggle, the ring by its bus
        m.seed_value = 7;
        #(500e3);
        m.rst_n = 1'b1;
        repeat (4) @(posedge m.ref_clk);            // the logic's reset synchroniser
        m.set_divider(mm, nn, fr[0], err);
        if (err) begin $display("step_run: the DIV write was refused"); $finish(1); end
        // GAIN: acquisition exponents at their reset values (12, 9), tracking ones as asked
        m.apb_write(8'h08, (ki << 12) | (kp << 8) | (9 << 4) | 12, err);
        if (err) begin $display("step_run: the GAIN write was refused"); $finish(1); end
        m.apb_write(8'h1C, (cc << 16) | (bb & 15), err);           // MAN: band, fine
        m.apb_write(8'h00, 32'h7, err);                              // CTRL: enable, ovr, start_track
        #(2e6 - $realtime);
        m.en = 1'b1;
        // R0: the divider's release (div_rst_n is a flop of the reference domain)
        @(posedge m.div_rst_n);
        t_r0 = m.ref_rise_t;
        period = 1e12 / m.ref_hz;
        if ($realtime - t_r0 > 1.0) begin $display("step_run: div_rst_n rose off a reference edge"); $finish(1); end
        if (place <= 0.0) begin
            // pass 1: fb's edges while the reference pauses
            m.ref_step_ps = 600e3;
            $display("R0 %.4f", t_r0);
            nf = 0;
            fork
                forever begin
                    @(posedge m.fb);
                    $display("F %0d %.4f %0d", nf, $realtime, m.xptr.sel);
                    nf = nf + 1;
                end
                #(600e3);
            join_any
            disable fork;
            $display("S asserts %0d", mudlark_model_pkg::assert_errors);
            $finish;
        end
        if (place - t_r0 - period < 1.0) begin $display("step_run: +place_ps= lies before R0 + T_ref"); $finish(1); end
        m.ref_step_ps = place - t_r0 - period;
        lost = 1'b0;
        fork
            forever begin @(posedge m.ctrl.ref_lost_fb); lost = 1'b1; end
        join_none
        @(posedge m.ref_clk);                       // R1
        if ($abs($realtime - place) > 1e-3) begin $display("step_run: R1 at %.4f ps, not at %.4f", $realtime, place); $finish(1); end
        if (m.ctrl.preset !== 1'b1 || m.fine !== cc[11:0]) begin
            $display("step_run: at R1 the filter is not at its preset (preset %b, fine %0d)", m.ctrl.preset, m.fine);
            $finish(1);
        end
        for (int k = 0; k < cycles; k++) begin
            @(negedge m.ref_clk);
            #2;
            $display("E %0d %.4f %0d", k, m.fb_ref_ps, m.fine);
            if (k == 0 && m.ctrl.dlf_track !== 1'b1) begin $display("step_run: not in the tracking gear"); $finish(1); end
            @(posedge m.ref_clk);
        end
        #10;
        $display("S asserts %0d", mudlark_model_pkg::assert_errors);
        $display("S ref_lost %0d", lost);
        $finish;
    end
endmodule
