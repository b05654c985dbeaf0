// drosq_seq: start-up sequencer of the DROSQ IF back end.
//
// clk arrives already gated (clk AND en AND clk_on, a kit AND cell in the top
// netlist), so nothing here toggles while en is low, nor once the sequence is
// done.
//
// Clear, asynchronous: NOT (en AND por_ok AND bias_ok). bias_ok is inside the
// clear so that every loss and return of the reference current repeats the
// whole sequence. While cleared: pon = fs = ready = 0, pon_b = fs_b = 1.
//
// After the clear lifts, a two-flop synchroniser of (en AND bias_ok) releases
// the sequence on the clock:
//   edge k        pon rises (and stays up), fs rises, the count starts at 0
//   edge k+N_FS   fs falls            (N_FS  =  48: 3.0 us at 16 MHz)
//   edge k+N_RDY  ready_q rises and the count stops (N_RDY = 304: 19 us)
// ready = ready_q AND en AND bias_ok, so ready falls at once with en or with
// the reference, without waiting for the clear to reach the flops. Once ready_q
// is up, a kit clock gate (sky130_fd_sc_hd__dlclkp_1) stops the flops' clock,
// and at the next falling edge clk_on falls, which stops the clock at the pin
// gate as well: after ready nothing in the macro switches with the clock. The
// clear raises clk_on again at once.
//
// Clocks, all from that gated clock gclk through kit clock gates, so that only
// what must switch at 16 MHz does:
//   sclk  the synchroniser and pon, until pon is up (then they hold);
//   gclk  a 2-bit prescaler and the falling-edge flop of clk_on;
//   tclk  one edge in four once pon is up: the count (in ticks of 4 cycles),
//         the end of fast-settle and ready_q.
// N_FS and N_RDY are whole numbers of ticks, so fs and ready keep their exact
// cycle counts. During the 19 us sequence 3 flops and 2 clock-gate latches see
// every edge and the other 9 flops one edge in four, where one clock had all
// 15 flops on every edge. (In the whole-macro transistor runs this cut the
// Newton iterations little; what they saved came mostly from the smaller
// routed netlist: design notes, D2.)
module drosq_seq #(
    parameter int N_FS  = 48,   // fast-settle cycles from pon's rise
    parameter int N_RDY = 304   // cycles from pon's rise to ready
) (
    input  logic clk,      // 16 MHz, gated by en in the top
    input  logic en,       // asynchronous
    input  logic por_ok,   // asynchronous, from drosq_bias
    input  logic bias_ok,  // asynchronous, from drosq_bias
    output logic pon,
    output logic pon_b,
    output logic fs,
    output logic fs_b,
    output logic ready,
    output logic clk_on    // to the pin gate: low once the sequence is done
);
    localparam int DIV   = 4;                // cycles a tick
    localparam int T_FS  = N_FS / DIV;       // 12 ticks
    localparam int T_RDY = N_RDY / DIV;      // 76 ticks
    localparam int CW    = $clog2(T_RDY);    // 7 bits: counts 0 .. T_RDY-1

    if (N_FS % DIV != 0 || N_RDY % DIV != 0 || T_FS < 1 || T_FS >= T_RDY)
        $error("drosq_seq: N_FS and N_RDY must be whole ticks of %0d cycles, 0 < N_FS < N_RDY", DIV);

    logic          run;        // en AND bias_ok, the synchroniser's input
    logic          clr_n;      // active-low asynchronous clear
    logic          sync1, sync2;
    logic          pon_q, fs_done, ready_q;
    logic [1:0]    pre;        // prescaler: gclk edges since the last tick
    logic [CW-1:0] cnt;        // ticks since pon's rise
    logic          ready_n;    // the clock gate's enable
    logic          tick;       // the next gclk edge is a tick

    assign ready_n = ~ready_q;

    assign run   = en & bias_ok;
    assign clr_n = run & por_ok;

    // Clock stop after ready: the kit's latch-based clock gate passes the clock
    // to the flops only while ready_q is low, so nothing toggles once the macro
    // is ready (about 3 uA of flop clocking saved). Every flop still clears
    // asynchronously, and a clear brings ready_q low, which lets the clock back.
    logic gclk;
    sky130_fd_sc_hd__dlclkp_1 u_cg (.CLK(clk), .GATE(ready_n), .GCLK(gclk));

    // Start clock: runs until pon is up; the clear brings pon_q low and lets it
    // back. The gate's latch is transparent while gclk is low, so the edge that
    // raises pon_q is the last that passes, whole.
    logic sclk;
    sky130_fd_sc_hd__dlclkp_1 u_cg_start (.CLK(gclk), .GATE(~pon_q), .GCLK(sclk));

    // Tick clock: the edge after the prescaler reads DIV-1, once pon is up.
    logic tclk;
    assign tick = pon_q & (pre == 2'(DIV - 1));
    sky130_fd_sc_hd__dlclkp_1 u_cg_tick (.CLK(gclk), .GATE(tick), .GCLK(tclk));

    // Two-flop synchroniser: the clear lifts asynchronously, so the first flop
    // may see its recovery time violated; the second gives it a cycle.
    always_ff @(posedge sclk or negedge clr_n) begin
        if (!clr_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            pon_q <= 1'b0;
        end else begin
            sync1 <= run;
            sync2 <= sync1;
            if (sync2) pon_q <= 1'b1;
        end
    end

    // Prescaler: held at 0 until pon is up, so that the first tick is the
    // fourth edge after pon's rise.
    always_ff @(posedge gclk or negedge clr_n) begin
        if (!clr_n)     pre <= '0;
        else if (pon_q) pre <= pre + 1'b1;
    end

    // The count, in ticks: fs ends at tick T_FS (cycle N_FS after pon's rise),
    // ready_q rises at tick T_RDY (cycle N_RDY), and the clock gates stop.
    always_ff @(posedge tclk or negedge clr_n) begin
        if (!clr_n) begin
            fs_done <= 1'b0;
            ready_q <= 1'b0;
            cnt     <= '0;
        end else if (!ready_q) begin
            cnt <= cnt + 1'b1;
            if (cnt == CW'(T_FS - 1))  fs_done <= 1'b1;
            if (cnt == CW'(T_RDY - 1)) ready_q <= 1'b1;
        end
    end

    // Pin clock stop. stop_q takes ready_q at the falling edge that ends the
    // last full clock pulse (the dlclkp passes that pulse whole), so clk_on
    // falls while clk is low and the pin gate's output never carries a cut
    // pulse. Without it the pin gate and the dlclkp's own latch would go on
    // switching at 16 MHz after ready.
    logic stop_q;
    always_ff @(negedge gclk or negedge clr_n) begin
        if (!clr_n) stop_q <= 1'b0;
        else        stop_q <= ready_q;
    end
    assign clk_on = ~stop_q;

    // fs rises with pon and falls at the tick that ends fast-settle: two flop
    // outputs that never change at the same clock edge, so the gate does not
    // glitch while the sequence runs. At a clear both fall at once and fs may
    // pulse for about a gate delay, while the macro is being turned off or
    // restarted (its sequence begins with fs high).
    assign pon   = pon_q;
    assign pon_b = ~pon_q;
    assign fs    = pon_q & ~fs_done;
    assign fs_b  = ~fs;
    assign ready = ready_q & run;
endmodule
