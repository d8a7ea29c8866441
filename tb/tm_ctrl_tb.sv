// Self-checking bench of tm_ctrl (iverilog -g2012). A reference model written
// apart from the RTL runs beside the design; directed and random sequences drive
// both; every mismatch of code or sch_en (and, on the RTL, of the HOLD state) is
// counted. Prints "checks: N" and, last, the one figure "failures = N".
// Compile with -DGATES to run it on the synthesised netlist (no inner state there).
`timescale 1ns / 1ps
module tm_ctrl_tb;
  localparam logic [15:0] ENTER = 16'hB4E2;
  localparam logic [15:0] EXIT = 16'h4B1D;
  localparam int SEED0 = 20240611;  // fixed seed

  logic clk = 1'b0, din = 1'b0, lock = 1'b0;
  logic rst_n;  // unknown until the bias block drives RDY low (at 1 ns)
  logic [4:0] pin = 5'd0;
  wire  [4:0] code;
  wire        sch_en;

  tm_ctrl dut (.clk, .din, .rst_n, .lock, .pin, .code, .sch_en);

  // ---- reference model -------------------------------------------------------
  typedef enum {M_IDLE, M_SHIFT, M_HOLD} mstate_t;
  mstate_t     m_state;
  int          m_ncode;  // code bits taken in SHIFT (0..5)
  logic [4:0]  m_code;  // shifted code
  logic [15:0] m_last;  // the last 16 bits seen (IDLE) or fresh bits (after the code)
  int          m_fresh;  // bits seen since the key register was cleared
  int n_enter = 0, n_code = 0, n_hold = 0;  // coverage: ENTERs, codes taken, EXITs

  function automatic void m_reset();
    m_state = M_IDLE;
    m_ncode = 0;
    m_code  = '0;
    m_last  = '0;
    m_fresh = 0;
  endfunction

  // One rising clock edge with data bit b, outside reset.
  function automatic void m_edge(logic b);
    case (m_state)
      M_IDLE: begin
        m_last = {m_last[14:0], b};
        if (m_last == ENTER) begin
          m_state = M_SHIFT;
          n_enter++;
        end
      end
      M_SHIFT:
      if (m_ncode < 5) begin
        m_code  = {m_code[3:0], b};
        m_ncode = m_ncode + 1;
        if (m_ncode == 5) begin
          n_code++;
          m_last  = '0;
          m_fresh = 0;
        end
      end else begin
        m_last  = {m_last[14:0], b};
        m_fresh = m_fresh + 1;
        if (m_fresh >= 16 && m_last == EXIT) begin
          m_state = M_HOLD;
          n_hold++;
        end
      end
      M_HOLD: ;
    endcase
  endfunction

  function automatic logic [4:0] m_out_code();
    if (!rst_n || lock) return pin;
    if (m_state == M_HOLD || (m_state == M_SHIFT && m_ncode == 5)) return m_code;
    return pin;
  endfunction

  // The model follows the DUT's inputs: reset (rst_n low or lock high) is
  // asynchronous, data is taken on rising clk.
  always @(posedge clk or negedge rst_n or posedge lock)
    if (!rst_n || lock) m_reset();
    else m_edge(din);

  // ---- checking ---------------------------------------------------------------
  int checks = 0, failures = 0;
  int seed;

  task automatic check(string where);
    logic exp_en;
    logic [4:0] exp_code;
    exp_en   = rst_n && !lock;
    exp_code = m_out_code();
    checks++;
    if (code !== exp_code || sch_en !== exp_en) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s t=%0t: code=%b sch_en=%b, expected code=%b sch_en=%b", where,
                 $time, code, sch_en, exp_code, exp_en);
    end
`ifndef GATES
    if (dut.held !== (m_state == M_HOLD && rst_n && !lock)) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s t=%0t: held=%b, model state %s", where, $time, dut.held,
                 m_state.name());
    end
`endif
  endtask

  // ---- stimulus: 10 MHz, data and pins change on falling edges -----------------
  // One clock period: falling edge (data changes 1 ns later), check, rising edge, check.
  task automatic bit_cycle(logic b, string where);
    #1 din = b;
    #39 check({where, " (before rise)"});
    #10 clk = 1'b1;
    #20 check({where, " (after rise)"});
    #30 clk = 1'b0;
  endtask

  task automatic send(logic [15:0] word, int n, string where);
    for (int i = n - 1; i >= 0; i--) bit_cycle(word[i], where);
  endtask

  task automatic idle_cycles(int n, string where);
    for (int i = 0; i < n; i++) bit_cycle(din, where);
  endtask

  task automatic do_reset();
    #5 rst_n = 1'b0;
    #20 check("in reset");
    #20 rst_n = 1'b1;
    #5 check("after reset");
  endtask

  task automatic set_pin(logic [4:0] v, string where);
    pin = v;
    #2 check(where);
  endtask

  // Full tester sequence: ENTER, code, EXIT.
  task automatic program_code(logic [4:0] c, string where);
    send(ENTER, 16, where);
    send({11'd0, c}, 5, where);
    send(EXIT, 16, where);
  endtask


  // Follower-like inputs: IN+ an analog waveform, IN- = OUT following it with a
  // lag and an offset, each with its own noise; clk and din are two Schmitt
  // triggers (rising 0.6 VDD, falling 0.4 VDD) on them, stepped every 1 ns.
  // shape 0: sine; 1: square with linear edges of tr_ns; 2: slow random signal
  // at VDD/2 (noise of amp rms through a 2 us low-pass). noise: each input's
  // own white noise (rms, V). A slow signal gives the same din at every rising
  // clk (0 while IN- lags, 1 while it leads): with same_bits, every bit sampled
  // in the segment must be the same; in every segment, no ENTER may be counted.
  // (A random signal that turns near a threshold leaves the order of the two
  // crossings to the noise: there a few bits differ, printed, not counted.)
  int n_follow_edges = 0;  // rising clk edges made by follower segments
  task automatic follower(int shape, real amp, real freq_mhz, real tr_ns, real lag_ns,
                          real offs, real noise, int dur_ns, bit same_bits, string where);
    real vdd, t, p, vp, vn, hist[1024], w;
    int enter0, k, lag_i, n0, n1;
    logic sp, sn;
    vdd = 1.8;
    enter0 = n_enter;
    lag_i = $rtoi(lag_ns);
    n0 = 0;
    n1 = 0;
    w = 0.0;
    sp = 1'b0;
    sn = 1'b0;
    clk = 1'b0;
    din = 1'b0;
    for (int i = 0; i < 1024; i++) hist[i] = vdd / 2;
    for (k = 0; k < dur_ns; k++) begin
      t = k * 1e-3;  // us
      case (shape)
        0: vp = vdd / 2 + amp * $sin(2.0 * 3.14159265 * freq_mhz * t);
        1: begin  // square: half period high, half low, linear edges
          p = (t * freq_mhz - $floor(t * freq_mhz)) / freq_mhz * 1e3;  // ns into the period
          if (p < tr_ns) vp = vdd / 2 - amp + 2 * amp * p / tr_ns;
          else if (p < 500.0 / freq_mhz) vp = vdd / 2 + amp;
          else if (p < 500.0 / freq_mhz + tr_ns) vp = vdd / 2 + amp - 2 * amp * (p - 500.0 / freq_mhz) / tr_ns;
          else vp = vdd / 2 - amp;
        end
        default: begin  // first-order low-pass, 2 us, of white noise; rms amp
          w = w + (amp * 63.2 * $dist_normal(seed, 0, 1000) / 1000.0 - w) / 2000.0;
          vp = vdd / 2 + w;
        end
      endcase
      hist[k%1024] = vp;
      vn = (lag_i > k ? vdd / 2 : hist[(k-lag_i)%1024]) + offs;
      vp = vp + noise * $dist_normal(seed, 0, 1000) / 1000.0;
      vn = vn + noise * $dist_normal(seed, 0, 1000) / 1000.0;
      if (!sp && vp > 0.6 * vdd) sp = 1'b1;
      else if (sp && vp < 0.4 * vdd) sp = 1'b0;
      if (!sn && vn > 0.6 * vdd) sn = 1'b1;
      else if (sn && vn < 0.4 * vdd) sn = 1'b0;
      if (sp && !clk) begin
        n_follow_edges++;
        if (sn) n1++;
        else n0++;
      end
      din = sn;
      clk = sp;
      #1;
      if (k % 997 == 0) check(where);
    end
    check({where, " (end)"});
    $display("%s: %0d clock edges, din sampled 0 x%0d, 1 x%0d", where, n0 + n1, n0, n1);
    if (same_bits && n0 > 0 && n1 > 0) begin
      failures++;
      $display("FAIL %s: din sampled both 0 and 1", where);
    end
    if (n_enter != enter0) begin
      failures++;
      $display("FAIL %s: a follower signal entered test mode", where);
    end
`ifndef GATES
    if (dut.entered !== 1'b0) begin
      failures++;
      $display("FAIL %s: the RTL left IDLE", where);
    end
`endif
    clk = 1'b0;
    din = 1'b0;
    #50;
  endtask

  // din changing at most once every two rising clk edges (a signal slower than
  // the clock): ENTER has single-bit runs, so it can't be formed.
  task automatic slow_din(int bits, string where);
    int enter0, run;
    logic v;
    enter0 = n_enter;
    v = din;
    for (int i = 0; i < bits; i += run) begin
      run = 2 + $unsigned($random(seed)) % 6;
      v = ~v;
      for (int j = 0; j < run; j++) bit_cycle(v, where);
    end
    if (n_enter != enter0) begin
      failures++;
      $display("FAIL %s: a slow din entered test mode", where);
    end
  endtask

  logic [4:0] c;
  logic [15:0] k;

  initial begin
    seed = SEED0;
    // Power-up: inputs known, rst_n low (RDY low until the bias is up).
    #1 rst_n = 1'b0;
    #9 check("power-up reset");
    #40 rst_n = 1'b1;
    #50;

    // 1. The tester's sequence: S = 1, M = 1011; then the pins move and must not matter.
    set_pin(5'b00110, "pins before");
    program_code(5'b11011, "program 11011");
    for (int i = 0; i < 8; i++) set_pin(5'(i * 7 + 3), "pins in HOLD");
    idle_cycles(20, "HOLD clocks");
    send(ENTER, 16, "ENTER in HOLD");
    send(16'h0015, 5, "code in HOLD");
    send(EXIT, 16, "EXIT in HOLD");
    do_reset();

    // 2. Override active between the fifth code bit and EXIT.
    set_pin(5'b10101, "pins");
    send(ENTER, 16, "ENTER");
    send(16'h0003, 5, "code 00011");
    set_pin(5'b11100, "pins after code, before EXIT");
    idle_cycles(30, "no EXIT yet");
    send(EXIT, 16, "late EXIT");
    do_reset();

    // 3. EXIT needs 16 fresh bits: 15 bits of EXIT right after the code must not hold.
    send(ENTER, 16, "ENTER");
    send(16'h0012, 5, "code 10010");
    send(EXIT, 15, "EXIT[14:0] only");
    idle_cycles(3, "after short EXIT");
    send(EXIT, 16, "full EXIT");
    do_reset();

    // 4. Every ENTER with one bit wrong, then a code and EXIT: no override.
    for (int b = 0; b < 16; b++) begin
      set_pin(5'(b), "pins");
      send(ENTER ^ (16'h1 << b), 16, "ENTER one bit wrong");
      send(16'h001F, 5, "code after wrong ENTER");
      send(EXIT, 16, "EXIT after wrong ENTER");
      do_reset();
    end

    // 5. Wrong keys: EXIT alone, ENTER with its halves swapped, shifted ENTER, repeated patterns.
    send(EXIT, 16, "EXIT without ENTER");
    send(16'hE2B4, 16, "swapped ENTER");
    send(ENTER >> 1, 16, "shifted ENTER");
    send(16'hAAAA, 16, "alternating");
    send(16'h5555, 16, "alternating");
    idle_cycles(5, "after wrong keys");
    do_reset();

    // 6. Follower-like constant din: all zeros, then all ones, pins moving.
    din = 1'b0;
    for (int i = 0; i < 4; i++) begin
      idle_cycles(40, "din held low");
      set_pin(5'(9 * i + 1), "pins, din low");
    end
    din = 1'b1;
    for (int i = 0; i < 4; i++) begin
      idle_cycles(40, "din held high");
      set_pin(5'(5 * i + 2), "pins, din high");
    end
    do_reset();

    // 7. EXIT without a code: ENTER then EXIT at once (EXIT's first 5 bits become the code).
    send(ENTER, 16, "ENTER");
    send(EXIT, 16, "EXIT straight after ENTER");
    send(EXIT, 16, "EXIT");
    do_reset();

    // 8. Lock toggling: mid-ENTER, mid-code, after the code, in HOLD.
    send(ENTER, 10, "ENTER part");
    #1 lock = 1'b1;
    #2 check("lock high mid-ENTER");
    idle_cycles(3, "lock high, clocked");
    #1 lock = 1'b0;
    send(ENTER, 6, "ENTER rest after lock");
    send(16'h0019, 5, "would-be code");
    send(EXIT, 16, "EXIT");
    send(ENTER, 16, "ENTER");
    send(16'h0007, 3, "code part");
    #1 lock = 1'b1;
    #2 check("lock high mid-code");
    #1 lock = 1'b0;
    send(16'h0007, 2, "code rest after lock");
    idle_cycles(2, "after");
    program_code(5'b01110, "program 01110");
    set_pin(5'b10001, "pins in HOLD");
    #1 lock = 1'b1;
    #2 check("lock high in HOLD");
    set_pin(5'b00101, "pins with lock high");
    idle_cycles(4, "lock high, clocked");
    #1 lock = 1'b0;
    #2 check("lock released after HOLD");
    idle_cycles(4, "after lock");
    do_reset();

    // 9. Reset mid-shift: the rest of the code and EXIT must not act.
    send(ENTER, 16, "ENTER");
    send(16'h0016, 2, "code part");
    do_reset();
    send(16'h0016, 3, "code rest after reset");
    send(EXIT, 16, "EXIT after reset");
    do_reset();

    // 10. Aborted shifts, then a retry as the tester's procedure makes it
    // (EN low, so rst_n low, then the whole sequence again).
    set_pin(5'b00111, "pins");
    send(ENTER, 9, "ENTER aborted");
    program_code(5'b10110, "retry after aborted ENTER, no reset");
    do_reset();
    send(ENTER, 16, "ENTER");
    send(16'h0009, 3, "code aborted after 3 bits");
    do_reset();
    program_code(5'b00101, "retry after aborted code");
    set_pin(5'b11000, "pins after retry");
    do_reset();
    program_code(5'b01111, "first try");
    do_reset();
    set_pin(5'b00010, "pins after reset: back to the pins");
    program_code(5'b10001, "retry with a new code");
    do_reset();

    // 11. Slow, analog-like inputs cannot enter: follower waveforms through
    // the two Schmitt models (IN- lagging, then leading by an offset), a slow
    // square, noise alone; then a din slower than the clock.
    set_pin(5'b01001, "pins, follower");
    // noise: 2 mV rms on each input, white at the 1 ns step (source and Schmitt).
    follower(0, 0.80, 0.1, 0, 40, 0.0, 0.002, 60000, 1, "follower sine 100 kHz, IN- lags");
    do_reset();
    follower(0, 0.80, 0.1, 0, 40, 0.030, 0.002, 60000, 1, "follower sine 100 kHz, IN- leads");
    do_reset();
    follower(0, 0.85, 1.0, 0, 150, -0.010, 0.002, 60000, 1, "follower sine 1 MHz, slewing");
    do_reset();
    follower(1, 0.85, 0.5, 200, 60, 0.005, 0.002, 60000, 1, "follower square 500 kHz");
    do_reset();
    follower(0, 0.25, 0.2, 0, 40, 0.0, 0.002, 60000, 1, "small sine 70 mV past the thresholds");
    do_reset();
    follower(2, 0.4, 0.0, 0, 40, 0.0, 0.002, 200000, 0, "slow random signal at VDD/2");
    do_reset();
    if (n_follow_edges < 100) begin
      failures++;
      $display("FAIL follower segments made only %0d clock edges", n_follow_edges);
    end
    slow_din(3000, "din slower than the clock");
    do_reset();

    // 12. Random: random bits with keys, codes and corrupted keys mixed in; pins, lock, reset.
    for (int n = 0; n < 400; n++) begin
      int r;
      r = $unsigned($random(seed)) % 100;
      c = 5'($random(seed));
      k = 16'($random(seed));
      if (r < 25) program_code(c, "random program");
      else if (r < 40) send(ENTER, 16, "random ENTER");
      else if (r < 50) send(EXIT, 16, "random EXIT");
      else if (r < 58) send(ENTER ^ (16'h1 << (k % 16)), 16, "random ENTER one bit wrong");
      else if (r < 75) send(k, 1 + (k % 16), "random bits");
      else if (r < 85) set_pin(c, "random pins");
      else if (r < 90) begin
        #1 lock = 1'b1;
        #2 check("random lock");
        idle_cycles(1 + c % 3, "random lock clocked");
        #1 lock = 1'b0;
      end else if (r < 95) do_reset();
      else send({11'd0, c}, 5, "random code bits");
    end

    if (checks == 0) failures++;  // a bench that checked nothing fails
    // A bench whose sequences never reached SHIFT, the override or HOLD proves nothing.
    if (n_enter < 10 || n_code < 10 || n_hold < 10) failures++;
    $display("covered: ENTER %0d, code taken %0d, HOLD %0d", n_enter, n_code, n_hold);
    $display("follower clock edges: %0d", n_follow_edges);
    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
