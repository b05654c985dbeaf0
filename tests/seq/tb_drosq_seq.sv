// Self-checking bench and reset test of rtl/drosq_seq.sv in Icarus.
//
// The clock is gated as in the top (clk AND en AND clk_on). Every half cycle the
// outputs are sampled: an unknown value counts in unknown_outputs, and a
// broken invariant (complements, fs or ready without pon, ready without en and
// bias_ok, anything but the cleared state while the clear holds) in failures.
// Each release of the clear is followed through: pon within three edges, fs
// for exactly N_FS cycles, ready exactly N_RDY cycles after pon, then a frozen
// counter and a clock stopped at the pin gate (clk_on low from the first
// falling edge after ready; high at once when the clear holds). Prints
// failures = N and unknown_outputs = N; exits non-zero if either is not
// zero, unless run with +figures (sign-off's command bench seq, which judges
// the two figures themselves): then it finishes normally after printing them.
// A bench that times out always exits non-zero.
`timescale 1ns / 1ps

module tb_drosq_seq;
    localparam int  N_FS  = 48;
    localparam int  N_RDY = 304;
    localparam real T     = 62.5;   // 16 MHz

    logic clk = 1'b0;
    logic en, por_ok, bias_ok;
    logic pon, pon_b, fs, fs_b, ready, clk_on;
    wire  gclk = clk & en & clk_on; // the top's clock gate at the pin

    int failures        = 0;
    int unknown_outputs = 0;
    int ready_rises     = 0;
    bit checking        = 1'b0;

    drosq_seq #(.N_FS(N_FS), .N_RDY(N_RDY)) dut (
        .clk(gclk), .en(en), .por_ok(por_ok), .bias_ok(bias_ok),
        .pon(pon), .pon_b(pon_b), .fs(fs), .fs_b(fs_b), .ready(ready),
        .clk_on(clk_on)
    );

    always #(T / 2) clk = ~clk;

    task automatic fail(input string msg);
        failures++;
        if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, msg);
    endtask

    // Sampled checks, twice a cycle, whether or not the gated clock runs.
    task automatic sample();
        if (!checking) return;
        // XOR reduction: x if any bit is x or z ($isunknown on a concatenation
        // reads true for known bits in Icarus 13).
        if ((^{pon, pon_b, fs, fs_b, ready, clk_on}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("UNKNOWN at %0.1f ns: pon=%b pon_b=%b fs=%b fs_b=%b ready=%b clk_on=%b",
                         $realtime, pon, pon_b, fs, fs_b, ready, clk_on);
            return;
        end
        if (pon_b !== ~pon) fail("pon_b is not the complement of pon");
        if (fs_b !== ~fs) fail("fs_b is not the complement of fs");
        if (fs && !pon) fail("fs high without pon");
        if (ready && (!pon || fs || !en || !bias_ok)) fail("ready without pon, after fs, en and bias_ok");
        if (!(en && por_ok && bias_ok) && (pon || fs || ready))
            fail($sformatf("outputs not cleared while the clear holds (en=%b por_ok=%b bias_ok=%b pon=%b fs=%b ready=%b)", en, por_ok, bias_ok, pon, fs, ready));
        if (!(en && por_ok && bias_ok) && !clk_on) fail("pin clock stopped while the clear holds");
        if (!clk_on && !dut.ready_q) fail("pin clock stopped before ready");
    endtask

    // Sample 2 ns after each clock edge, once the flops have moved. Inputs change
    // only 5 ns or more away from a clock edge (off_edge), so that no sample and no
    // clock edge shares a time step with an input change: that would be a race of
    // the simulator's event order, not a property of the logic.
    always @(clk) begin
        #2 sample();
    end

    task automatic off_edge();
        realtime ph;
        ph = $realtime - $floor($realtime / (T / 2)) * (T / 2);
        if (ph < 5.0) #(5.0 - ph);
        else if (ph > T / 2 - 5.0) #(T / 2 - ph + 5.0);
    endtask
    always @(posedge ready) if (checking) ready_rises++;

    function automatic logic sig(input int which);
        case (which)
            0: return pon;
            1: return fs;
            default: return ready;
        endcase
    endfunction

    // Wait until signal `which` reads `level`, at most tmo ns, in 0.5 ns steps.
    task automatic wait_level(input int which, input logic level, input realtime tmo,
                              output bit ok);
        realtime t_end;
        t_end = $realtime + tmo;
        while (sig(which) !== level && $realtime < t_end) #0.5;
        ok = (sig(which) === level);
    endtask

    function automatic int cycles(input realtime dt);
        return $rtoi(dt / T + 0.5);
    endfunction

    // Follow one release of the clear (called at the release) through to ready.
    task automatic check_sequence(input string name);
        realtime t0, tp, tf, tr;
        bit      ok;
        logic [$bits(dut.cnt)-1:0] c;
        t0 = $realtime;
        if (pon || fs || ready) fail({name, ": not cleared at release"});
        wait_level(0, 1'b1, 3.5 * T, ok);
        if (!ok) begin fail({name, ": pon did not rise within three edges"}); return; end
        tp = $realtime;
        #1;
        if (fs !== 1'b1) fail({name, ": fs not high from pon's rise"});
        if (ready !== 1'b0) fail({name, ": ready with pon"});
        wait_level(1, 1'b0, (N_FS + 2) * T, ok);
        tf = $realtime;
        if (!ok || cycles(tf - tp) != N_FS)
            fail($sformatf("%s: fs high for %0d cycles, not %0d", name, cycles(tf - tp), N_FS));
        if (ready !== 1'b0) fail({name, ": ready before fs fell"});
        wait_level(2, 1'b1, (N_RDY - N_FS + 2) * T, ok);
        tr = $realtime;
        if (!ok || cycles(tr - tp) != N_RDY)
            fail($sformatf("%s: ready %0d cycles after pon, not %0d", name, cycles(tr - tp), N_RDY));
        // The count stops: nothing moves after ready, and the pin gate closes at
        // the first falling edge after ready.
        #1 c = dut.cnt;
        if (clk_on !== 1'b1) fail({name, ": pin clock stopped before the falling edge after ready"});
        @(negedge clk) #1;
        if (clk_on !== 1'b0) fail({name, ": pin clock still running after ready"});
        repeat (40) @(negedge clk);
        if (dut.cnt !== c) fail({name, ": counter still running after ready"});
        if (clk_on !== 1'b0) fail({name, ": pin clock started again after ready"});
        if (!(pon && !fs && ready)) fail({name, ": outputs moved after ready"});
        $display("%s: pon %0.1f ns after release, fs %0d cycles, ready %0d cycles after pon",
                 name, tp - t0, cycles(tf - tp), cycles(tr - tp));
    endtask

    // No ready, no pon, for the given number of cycles.
    task automatic check_stays_cleared(input string name, input int n);
        int r0;
        r0 = ready_rises;
        repeat (n) begin
            @(negedge clk);
            if (pon || fs || ready) begin fail({name, ": left the cleared state"}); return; end
        end
        if (ready_rises != r0) fail({name, ": ready rose"});
    endtask

    initial begin
        // 1. Power-up with en already high: the flops start unknown, por_ok clears them.
        en = 1'b1; bias_ok = 1'b1; por_ok = 1'b0;
        #1 checking = 1'b1;
        check_stays_cleared("por_ok low with en high", 30);
        #13.7 off_edge(); por_ok = 1'b1;
        check_sequence("por_ok rising with en high");

        // 2. Reference lost for 50 us while ready, then back: ready falls at once,
        //    and the whole sequence repeats.
        #2000 off_edge(); bias_ok = 1'b0;
        #1 if (ready || pon || fs) fail("bias_ok lost: ready, pon or fs still high");
        #50000 off_edge(); bias_ok = 1'b1;
        check_sequence("bias_ok back after 50 us");

        // 3. en off and on; then the reference lost during fast-settle and during
        //    the count: the sequence restarts from zero each time.
        #1000 off_edge(); en = 1'b0;
        #1 if (ready || pon || fs) fail("en low: ready, pon or fs still high");
        #5000 off_edge(); en = 1'b1;
        #1500 if (!(pon && fs)) fail("en back: not in fast-settle 1.5 us later");
        off_edge(); bias_ok = 1'b0;
        #1 if (ready || pon || fs) fail("bias_ok lost during fs: pon or fs still high");
        #5000 off_edge(); bias_ok = 1'b1;
        #9000 if (!(pon && !fs && !ready)) fail("bias_ok back: not counting 9 us later");
        off_edge(); bias_ok = 1'b0;
        #1 if (ready || pon || fs) fail("bias_ok lost during the count: pon still high");
        #5000 off_edge(); bias_ok = 1'b1;
        check_sequence("bias_ok back after losses during fs and the count");

        // 4. A short por_ok dip while ready repeats the sequence.
        #1000 off_edge(); por_ok = 1'b0;
        #200 if (ready || pon || fs) fail("por_ok low: ready, pon or fs still high");
        off_edge(); por_ok = 1'b1;
        check_sequence("por_ok back after a 200 ns dip");

        // 5. Reference absent: ready never rises.
        #1000 off_edge(); en = 1'b0;
        #1000 off_edge(); bias_ok = 1'b0;
        #1000 off_edge(); en = 1'b1;
        check_stays_cleared("bias_ok absent", 2 * N_RDY);

        // 6. Reference arriving 10 us after en: counted from its arrival.
        off_edge(); en = 1'b0;
        #1000 off_edge(); en = 1'b1;
        check_stays_cleared("bias_ok late", 160);
        #0.3 off_edge(); bias_ok = 1'b1;
        check_sequence("bias_ok 10 us after en");

        // 7. en falls: everything clears at once and stays so.
        #1000 off_edge(); en = 1'b0;
        #1 if (ready || pon || fs) fail("en low at the end: ready, pon or fs still high");
        check_stays_cleared("en low at the end", 100);

        checking = 1'b0;
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("figures"))
            $fatal(1, "sequencer bench failed");
        $finish;
    end

    initial begin
        #2_000_000 $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $fatal(1, "sequencer bench timed out");
    end
endmodule
