// dump: the switching of the logic in the locked loop, for the flow bench's power figure.  A
// second top beside the model bench's cases (benches/model/cases.sv), run with +case=lock at
// 600 MHz (+m=24 +n=0 +frac=0: 24 x 25 MHz, integer mode): once lock has risen and
// +settle=K reference cycles (32) have passed, it dumps every signal of the logic instance
// cases.m.ctrl into +vcd=FILE (ctrl.vcd) for +cycles=C reference cycles (200; cases ends the
// run at en + 30 us, its run_us), prints "R lock_rise_us T" (lock's rise), "R vcd_start_us T",
// "R vcd_end_us T" and "R vcd_lock L" (1 when lock held all through the window) and ends the
// run.  A run in which lock never rises ends with cases' own $finish at en + 30 us and prints no
// vcd line (the bench reads that as no result).
`timescale 1ps / 1fs
module dump;
    string  vcd_file;
    integer settle, cycles, drops;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "ctrl.vcd";
        if (!$value$plusargs("settle=%d", settle)) settle = 32;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
        drops = 0;
        wait (cases.m.lock === 1'b1);
        $display("R lock_rise_us %.4f", $realtime / 1e6);
        repeat (settle) @(posedge cases.m.ref_clk);
        $dumpfile(vcd_file);
        $dumpvars(0, cases.m.ctrl);
        $display("R vcd_start_us %.4f", $realtime / 1e6);
        repeat (cycles) begin
            @(posedge cases.m.ref_clk);
            if (cases.m.lock !== 1'b1) drops = drops + 1;
        end
        $dumpflush;
        $display("R vcd_end_us %.4f", $realtime / 1e6);
        $display("R vcd_lock %0d", drops == 0);
        $finish;
    end
endmodule
