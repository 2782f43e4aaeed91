// Reset test of wake_seq under Icarus Verilog, where every flop starts at x. Each case
// instance below powers up its own wake_seq with one order of por, pd and clk (por high
// from time 0 in all of them, as the power-on reset is) and checks, over the whole run:
//   known    READY is 0 or 1 (never x or z) from the first rising clk edge on
//   low      READY is 0 whenever por or pd is high (sampled every 0.25 ns from 0.1 ns)
//   rise     READY rises 10.1 to 10.3 us after the later of the two releases (100
//            counted cycles after the two-flop synchroniser; architecture, Power-down
//            and wake-up) and stays high to the end of the run
// Run by rtl/run_reset_tb.sh. Prints one line per failed check and, last,
// "failures = N" and "checks = N".
// Listed miss, run but not counted in "failures": the last case, a clock that starts
// only after por has fallen. por is high until VDD and clk are good (wake_seq's port
// list), and with no clock edge and no edge of por or pd while por is high, Icarus's
// edge-triggered clear leaves the flops at x where the silicon's level-sensitive clear
// has cleared them: READY is x from the first edge on and never rises. Its failed
// checks print as "FAIL (listed miss)" and count in "listed_misses".
`timescale 1ns/1ps

module wake_seq_reset_case #(
    parameter string NAME      = "",
    parameter bit    POR_EDGE  = 1'b0,   // 1: por goes x to 1 at time 0 (an edge for the clear);
                                         // 0: por is 1 from its declaration (no edge)
    parameter bit    PD_HIGH   = 1'b0,   // pd high from time 0 (by its declaration), else low
    parameter real   PD_FALL   = 0.0,    // ns: when pd falls, if PD_HIGH
    parameter real   POR_FALL  = 1013.3, // ns: when por falls
    parameter bit    CLK_X     = 1'b0,   // clk is x until it starts, else 0
    parameter real   CLK_RISE  = 50.0,   // ns: first rising edge of clk
    parameter int    STATE     = 0       // flops at power-up: 0 as Icarus starts them (x),
                                         // 1 a running sequencer's (READY's flop set, the
                                         // count at its end), 2 every bit 1
) (
    output int failures,
    output int checks,
    output bit done
);
    localparam real TCLK  = 100.0;            // 10 MHz bench clock
    localparam int  COUNT = 100;
    localparam real T_END = 15000.0;          // ns after the later release

    logic clk = CLK_X ? 1'bx : 1'b0;
    logic por = POR_EDGE ? 1'bx : 1'b1;
    logic pd  = PD_HIGH;
    logic ready;

    wake_seq #(.COUNT(COUNT)) dut (.clk(clk), .por(por), .pd(pd), .ready(ready));

    localparam real T_REL = (PD_HIGH && PD_FALL > POR_FALL) ? PD_FALL : POR_FALL;

    bit      started = 1'b0;                  // a rising clk edge has come
    bit      bad_known = 1'b0, bad_low = 1'b0, bad_drop = 1'b0;
    realtime t_known = 0.0, t_low = 0.0, t_drop = 0.0, t_rise = -1.0;

    initial begin
        failures = 0;
        checks   = 0;
        done     = 1'b0;
    end

    // Power-up: por's edge at time 0 (if asked) and the flops' state (if forced).
    initial begin
        if (POR_EDGE) por = 1'b1;
        if (STATE == 1) begin
            force dut.sync = 2'b00;
            force dut.cnt = COUNT - 1;
            force dut.ready_q = 1'b1;
        end else if (STATE == 2) begin
            force dut.sync = '1;
            force dut.cnt = '1;
            force dut.ready_q = 1'b1;
        end
        if (STATE != 0) begin
            #0.001;
            release dut.sync;
            release dut.cnt;
            release dut.ready_q;
        end
    end

    initial begin
        #(CLK_RISE);
        forever begin
            clk = 1'b1;
            #(TCLK / 2);
            clk = 1'b0;
            #(TCLK / 2);
        end
    end

    always @(posedge clk) started <= 1'b1;

    initial begin
        #(POR_FALL);
        por = 1'b0;
    end

    initial if (PD_HIGH) begin
        #(PD_FALL);
        pd = 1'b0;
    end

    // READY going to x or z after the first edge, at the instant it does.
    always @(ready) if (started && $isunknown(ready) && !bad_known) begin
        bad_known = 1'b1;
        t_known   = $realtime;
    end

    // Sampled checks, off the grid of the edges and releases.
    initial begin
        #0.1;
        while ($realtime < T_REL + T_END) begin
            if (started && $isunknown(ready) && !bad_known) begin
                bad_known = 1'b1;
                t_known   = $realtime;
            end
            if ((por !== 1'b0 || pd !== 1'b0) && ready !== 1'b0 && !bad_low) begin
                bad_low = 1'b1;
                t_low   = $realtime;
            end
            if (ready === 1'b1 && t_rise < 0.0 && por === 1'b0 && pd === 1'b0)
                t_rise = $realtime;
            if (t_rise >= 0.0 && ready !== 1'b1 && !bad_drop) begin
                bad_drop = 1'b1;
                t_drop   = $realtime;
            end
            #0.25;
        end
        check(!bad_known, $sformatf("READY unknown at %0.2f ns, after the first clk edge", t_known));
        check(!bad_low, $sformatf("READY not 0 at %0.2f ns while por or pd is high", t_low));
        if (t_rise < 0.0) check(1'b0, "READY never rose after the release");
        else check(t_rise >= T_REL + 101.0 * TCLK - 0.5 && t_rise <= T_REL + 103.0 * TCLK + 0.5,
                   $sformatf("READY rose %0.2f ns after the release", t_rise - T_REL));
        check(!bad_drop, $sformatf("READY fell at %0.2f ns after it rose", t_drop));
        done = 1'b1;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", NAME, what);
        end
    endtask
endmodule

module wake_seq_reset_tb;
    localparam int N = 11;
    localparam int LISTED = 10;                         // the listed miss (see the top)
    localparam real T_MAX = 2541.7 + 15000.0 + 10.0;   // ns: the last case's end
    int f[N], c[N];
    bit d[N];

    // One wake_seq a power-up order.
    wake_seq_reset_case #(.NAME("clock running, pd low"))
        u0 (.failures(f[0]), .checks(c[0]), .done(d[0]));
    wake_seq_reset_case #(.NAME("clock running, pd high, released after por"),
                          .PD_HIGH(1), .PD_FALL(2541.7))
        u1 (.failures(f[1]), .checks(c[1]), .done(d[1]));
    wake_seq_reset_case #(.NAME("clock running, pd high, released before por"),
                          .PD_HIGH(1), .PD_FALL(433.1))
        u2 (.failures(f[2]), .checks(c[2]), .done(d[2]));
    wake_seq_reset_case #(.NAME("clock x until it starts late, pd low"),
                          .CLK_X(1), .CLK_RISE(612.0))
        u3 (.failures(f[3]), .checks(c[3]), .done(d[3]));
    wake_seq_reset_case #(.NAME("clock low until it starts late, pd high"),
                          .CLK_RISE(880.0), .PD_HIGH(1), .PD_FALL(2541.7))
        u4 (.failures(f[4]), .checks(c[4]), .done(d[4]));
    wake_seq_reset_case #(.NAME("clock x to 1 at time 0"),
                          .CLK_X(1), .CLK_RISE(0.0))
        u5 (.failures(f[5]), .checks(c[5]), .done(d[5]));
    wake_seq_reset_case #(.NAME("por x to 1 at time 0, pd high"),
                          .POR_EDGE(1), .PD_HIGH(1), .PD_FALL(1500.0))
        u6 (.failures(f[6]), .checks(c[6]), .done(d[6]));
    wake_seq_reset_case #(.NAME("flops in a running state, clock late"),
                          .STATE(1), .CLK_X(1), .CLK_RISE(612.0))
        u7 (.failures(f[7]), .checks(c[7]), .done(d[7]));
    wake_seq_reset_case #(.NAME("flops all 1, pd high"),
                          .STATE(2), .PD_HIGH(1), .PD_FALL(1800.0))
        u8 (.failures(f[8]), .checks(c[8]), .done(d[8]));
    wake_seq_reset_case #(.NAME("por released on a rising clk edge"),
                          .POR_FALL(1050.0))
        u9 (.failures(f[9]), .checks(c[9]), .done(d[9]));
    wake_seq_reset_case #(.NAME("(listed miss) clock starts after por has fallen"),
                          .CLK_X(1), .CLK_RISE(1500.0))
        u10 (.failures(f[10]), .checks(c[10]), .done(d[10]));

    int failures = 0, checks = 0, listed = 0;
    initial begin
        #(T_MAX);
        for (int i = 0; i < N; i++) begin
            if (i == LISTED) begin
                listed += f[i] + (d[i] ? 0 : 1);
                continue;
            end
            failures += f[i];
            checks   += c[i] + 1;
            if (!d[i]) begin
                failures++;
                $display("FAIL case %0d: its checks did not finish by %0.1f ns", i, T_MAX);
            end
        end
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("listed_misses = %0d", listed);
        $finish;
    end
endmodule
