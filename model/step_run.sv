// step_run: the model's phase-step response for the loop bench's comparison (model_match; the
// architecture, section 6). Driven by model/step.py, which says the plusargs:
//   +params=FILE +m=M +n=N +frac=F +band=B +fine=C +step_ps=S +cycles=K +pre=P +noise=0/1
// The loop starts as the transistor step run does: the logic's manual override (CTRL ovr) with
// start-in-tracking presets band B and fine code C, the divider restarted at a reference edge;
// after P reference cycles in the tracking gear the reference steps S ps later (fb - ref falls
// by S), and each of the next K cycles prints "E k fb-ref(ps) fine" (k = 0 is the first
// decision after the step).
`timescale 1ps / 1fs
module step_run;
    mudlark_model m();
    integer mm, nn, fr, bb, cc, cycles, pre, nz;
    real    step;
    logic   err;
    initial begin
        if (!$value$plusargs("m=%d", mm)) mm = 23;
        if (!$value$plusargs("n=%d", nn)) nn = 7;
        if (!$value$plusargs("frac=%d", fr)) fr = 1;
        if (!$value$plusargs("band=%d", bb)) begin $display("step_run: +band= missing"); $finish(1); end
        if (!$value$plusargs("fine=%d", cc)) begin $display("step_run: +fine= missing"); $finish(1); end
        if (!$value$plusargs("step_ps=%f", step)) step = 17.5;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 40;
        if (!$value$plusargs("pre=%d", pre)) pre = 200;
        if (!$value$plusargs("noise=%d", nz)) nz = 0;
        m.noise_on = nz[0];
        m.edges = 1'b0;
        m.seed_value = 7;
        #(500e3);
        m.rst_n = 1'b1;
        repeat (4) @(posedge m.ref_clk);            // the logic's reset synchroniser
        m.set_divider(mm, nn, fr[0], err);
        if (err) begin $display("step_run: the DIV write was refused"); $finish(1); end
        m.apb_write(8'h1C, (cc << 16) | (bb & 15), err);           // MAN: band, fine
        m.apb_write(8'h00, 32'h7, err);                              // CTRL: enable, ovr, start_track
        #(2e6 - $realtime);
        m.en = 1'b1;
        // the ring runs after the sequencer's BIAS and DCO states; then P cycles of tracking
        wait (m.dco_en === 1'b1 && m.div_rst_n === 1'b1);
        repeat (pre) @(posedge m.ref_clk);
        m.ref_step_ps = step;
        for (int k = -1; k < cycles; k++) begin
            @(negedge m.ref_clk);
            #2;
            if (k >= 0) $display("E %0d %.4f %0d", k, m.fb_ref_ps, m.fine);
        end
        $display("S asserts %0d", mudlark_model_pkg::assert_errors);
        $finish;
    end
endmodule
