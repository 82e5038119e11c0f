// dlf_tb: self-checking Icarus bench of the loop filter (rtl/dlf.sv).
// Checks: no unknown output from reset on; the reset state; the sign (early = 1 moves the code
// down); the gains of both gears, exponent by exponent; saturation at both rails with no wrap;
// the preset path (code straight to the output, integrator loaded, start in tracking); and a
// fixed-seed random run against a reference model of the equations.  Prints one line
// "dlf_tb failures = N" and exits with $fatal when N > 0.
`timescale 1ns / 1ps
module dlf_tb;
    logic        rst_n;                        // unknown until the reset edge
    logic        clk = 0, early = 0, gear = 0, preset = 0, start_track = 0;
    logic [11:0] preset_fine = 0;
    logic [3:0]  kp_acq = 12, ki_acq = 9, kp_trk = 7, ki_trk = 1;
    wire  [11:0] fine;
    wire         dn, track;
    int          failures = 0;

    dlf dut (.*);

    always #20 clk = ~clk;                   // 25 MHz reference

    // Reference model: integrator in units of 1/64 LSB.
    longint m_i, m_fine;
    logic   m_trk;                           // start-in-tracking latch of the model
    function automatic longint clampl(longint x, longint lo, longint hi);
        return x < lo ? lo : (x > hi ? hi : x);
    endfunction

    task automatic check(input string what, input longint want);
        if (^{fine, dn, track} === 1'bx) begin
            $display("FAIL %s: unknown output %b %b %b at %0t", what, fine, dn, track, $time);
            failures++;
        end else if (fine !== want[11:0]) begin
            $display("FAIL %s: fine = %0d, expected %0d at %0t", what, fine, want, $time);
            failures++;
        end
    endtask

    // One reference cycle with a given decision; the model steps alongside.
    task automatic step(input logic e_early);
        longint kp, ki, e;
        early = e_early;
        @(posedge clk);
        if (preset) begin
            m_i = longint'(preset_fine) * 64; m_fine = preset_fine; m_trk = start_track;
        end else begin
            kp = 64'd1 << ((gear | m_trk) ? kp_trk : kp_acq);
            ki = 64'd1 << ((gear | m_trk) ? ki_trk : ki_acq);
            e  = e_early ? -1 : 1;
            m_fine = clampl(m_i + kp * e, 0, 4095 * 64 + 63) / 64;
            m_i    = clampl(m_i + ki * e, 0, 4095 * 64 + 63);
        end
        #1;
        check("step", m_fine);
    endtask

    int k, x, seed;
    initial begin
        // Reset: rst_n falls from unknown; outputs defined at once, mid-code, acquisition gear.
        #0.5 rst_n = 0;
        #0.5;
        if (^{fine, dn, track} === 1'bx) begin
            $display("FAIL reset: unknown output %b %b %b", fine, dn, track); failures++;
        end
        if (fine !== 12'd2048 || track !== 1'b0) begin
            $display("FAIL reset: fine = %0d track = %b", fine, track); failures++;
        end
        repeat (2) @(negedge clk);
        rst_n = 1;
        m_i = 2048 * 64; m_fine = 2048; m_trk = 0;

        // Sign, acquisition gear: late (early = 0) moves the code up by KP, early down.
        step(0);
        if (fine !== 2048 + 64) begin $display("FAIL sign up: %0d", fine); failures++; end
        step(1);
        if (fine !== 2048 + 8 - 64) begin $display("FAIL sign down: %0d", fine); failures++; end
        if (dn !== 1'b1) begin $display("FAIL dn flag"); failures++; end

        // Gains: every exponent pair in both gears, from the same preset each time.
        for (int g = 0; g < 2; g++)
            for (int kp = 0; kp < 12; kp++)
                for (int ki = 0; ki < 12; ki += 3) begin
                    @(negedge clk);
                    gear = g; preset = 1; preset_fine = 1000;
                    if (g) begin kp_trk = kp; ki_trk = ki; end
                    else   begin kp_acq = kp; ki_acq = ki; end
                    step(0);
                    preset = 0;
                    step(0);                 // 1000 + KP
                    step(0);                 // 1000 + KI + KP
                    step(1);                 // 1000 + 2 KI - KP
                    if (fine !== (64000 + 2 * (1 << ki) - (1 << kp)) / 64) begin
                        $display("FAIL gain gear %0d kp %0d ki %0d: %0d", g, kp, ki, fine);
                        failures++;
                    end
                end
        gear = 0; kp_acq = 12; ki_acq = 9; kp_trk = 7; ki_trk = 1;

        // Saturation at the top rail: no wrap, and the integrator comes off the rail at once.
        @(negedge clk); preset = 1; preset_fine = 4090; step(0); preset = 0;
        for (k = 0; k < 20; k++) step(0);
        if (fine !== 4095) begin $display("FAIL top rail: %0d", fine); failures++; end
        step(1);
        if (fine !== (4095 * 64 + 63 - 64 * 64) / 64) begin
            $display("FAIL off top rail: %0d", fine); failures++;
        end
        // Saturation at the bottom rail.
        @(negedge clk); preset = 1; preset_fine = 5; step(1); preset = 0;
        for (k = 0; k < 20; k++) step(1);
        if (fine !== 0) begin $display("FAIL bottom rail: %0d", fine); failures++; end
        step(0);
        if (fine !== 64) begin $display("FAIL off bottom rail: %0d", fine); failures++; end

        // Preset: the code reaches the output at once, with no clock edge.
        @(negedge clk); #5; preset = 1; preset_fine = 3333; #1;
        if (fine !== 3333) begin $display("FAIL preset path: %0d", fine); failures++; end
        // Start in tracking: KP = 2 LSB, KI = 1/32 LSB after preset falls, gear input low.
        start_track = 1; step(0); preset = 0; start_track = 0;
        step(1);
        if (fine !== 3331 || track !== 1'b1) begin
            $display("FAIL start in tracking: %0d track %b", fine, track); failures++;
        end
        for (k = 0; k < 64; k++) step(0);   // 64 x 1/32 LSB = 2 LSB of integrator
        if (fine !== 3333 + 2 - 1 + 2) begin
            $display("FAIL tracking integrator: %0d", fine); failures++;
        end
        // A preset without start_track returns to the acquisition gear.
        @(negedge clk); preset = 1; preset_fine = 2000; step(0); preset = 0;
        if (track !== 1'b0) begin $display("FAIL gear after preset"); failures++; end

        // Random decisions, both gears, against the model.
        seed = 20261221;
        for (k = 0; k < 4000; k++) begin
            x = $urandom(seed) % 100;
            if (k % 500 == 0) gear = ~gear;
            step(x < 50);
        end

        // Reset in the middle of a run, asynchronous, back to the defined state.
        #7; rst_n = 0; #1;
        if (fine !== 2048 || track !== gear || ^{fine, dn, track} === 1'bx) begin
            $display("FAIL async reset: %0d", fine); failures++;
        end

        $display("dlf_tb failures = %0d", failures);
        if (failures > 0) $fatal(1, "dlf_tb: %0d failures", failures);
        $finish;
    end
endmodule
