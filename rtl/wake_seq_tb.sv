// Own bench of wake_seq: checks READY's timing and its clearing from random power-up
// states. Run by rtl/run_tb.sh under Verilator with +verilator+rand+reset+2 and a seed,
// so every flop starts at a random value. Prints one line per failed check and, last,
// "failures = N" and "checks = N".
`timescale 1ns/1ps
module wake_seq_tb;
    localparam real TCLK = 100.0;             // 10 MHz bench clock
    localparam int  COUNT = 100;

    logic clk, por, pd;
    logic ready;
    int   failures = 0, checks = 0;

    wake_seq #(.COUNT(COUNT)) dut (.clk(clk), .por(por), .pd(pd), .ready(ready));

    initial begin
        clk = 1'b0;
        forever #(TCLK/2) clk = ~clk;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // READY must hold the level `level` for the whole window; checked at every 1 ns step.
    task automatic hold(input logic level, input real ns, input string what);
        bit seen = 0;
        for (int i = 0; i < int'(ns); i++) begin
            #1;
            if (ready !== level) seen = 1;
        end
        check(!seen, what);
    endtask

    // After a release at the current time, READY must rise between 101 and 103 clock
    // periods later (10.1 to 10.3 us, architecture, Power-down and wake-up): the edge
    // that samples the release, the synchroniser's second cycle and the count of 100.
    task automatic expect_rise(input string what);
        realtime t0 = $realtime;
        realtime t1;
        int      n = 0;
        while (ready !== 1'b1 && n < 200 * int'(TCLK)) begin
            #1;
            n++;
        end
        t1 = $realtime - t0;
        check(ready === 1'b1 && t1 >= 101.0 * TCLK && t1 <= 103.0 * TCLK,
              $sformatf("%s: READY rose %0.1f ns after release", what, t1));
    endtask

    initial begin
        por = 1'b1;
        pd  = 1'b0;
        // 1. Supply ramp with PD low: por high from the start, READY low at once.
        #0.5;
        check(ready === 1'b0, "READY low while por is high at power-up");
        hold(1'b0, 1000.0, "READY low through 1 us of por");
        #(13.3);
        por = 1'b0;
        expect_rise("por release with PD low");
        hold(1'b1, 2000.0, "READY stays high while por and PD stay low");
        // 2. PD high clears at once, also between clock edges.
        #(27.0);
        pd = 1'b1;
        #0.01;
        check(ready === 1'b0, "PD high clears READY at once");
        hold(1'b0, 3000.0, "READY low during power-down");
        // 3. PD release: READY after the count.
        #(41.7);
        pd = 1'b0;
        expect_rise("PD release");
        // 4. A PD pulse shorter than a clock period restarts the count.
        #(333.0);
        pd = 1'b1;
        #(20.0);
        pd = 1'b0;
        check(ready === 1'b0, "short PD pulse clears READY");
        expect_rise("after a short PD pulse");
        // 5. por during operation acts as PD.
        #(250.0);
        por = 1'b1;
        #0.01;
        check(ready === 1'b0, "por high clears READY at once");
        #(500.0);
        por = 1'b0;
        expect_rise("por release during operation");
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end
endmodule
