// tm_ctrl: test-mode controller of sika-rail (the architecture, section Logic: tm_ctrl).
//
// A production tester sets the 5-bit offset-trim code through the buffer's own
// inputs: clk is the Schmitt trigger of IN+, din the Schmitt trigger of IN-, and
// din is sampled on the rising edge of clk (the tester changes it on falling edges).
//
//   IDLE  : a 16-bit key register watches din. When the last 16 bits, first bit
//           clocked in as bit 15, equal ENTER = 16'hB4E2, go to SHIFT.
//   SHIFT : the next 5 bits are S, M3, M2, M1, M0 (S first). At the fifth, the
//           shifted code overrides the pins, the key register is cleared, and 16
//           fresh bits equal to EXIT = 16'h4B1D go to HOLD.
//   HOLD  : the code holds and nothing on the pins changes it, until rst_n falls.
//
// code/pin bit 4 = S (1 = negative), bits 3..0 = M3..M0.
//
// Decisions taken here:
// - Between the fifth code bit and EXIT (the rest of SHIFT) the override is
//   already active: code = shifted code from the clock edge that samples M0.
//   HOLD then presents the same outputs as the rest of SHIFT; EXIT changes no
//   port, so synthesis drops the EXIT match, the fresh-bit count and the HOLD
//   flag (nothing observable depends on them). The RTL keeps them as specified.
// - ENTER and EXIT are matched on the key register as it takes the incoming bit
//   ({key[14:0], din}), so the next rising edge samples S (resp. is in HOLD).
// - Counting the code bits: on ENTER the key register is loaded with a single 1
//   (a marker) instead of the shifted bits; after four code bits the marker sits
//   in key[4], and the edge that samples M0 loads code_q = {key[3:0], din} and
//   clears the key register. This reuses the key register as the bit counter.
// - "16 fresh bits": EXIT has bit 15 = 0, so a cleared register plus 15 new bits
//   could already look like EXIT; fresh_n counts the new bits, and EXIT needs 15
//   of them in key[14:0] plus the incoming one.
// - The key register keeps shifting in HOLD (no port depends on it there).
// - rst_n (the bias block's RDY) and lock both reset every register
//   asynchronously: arst_n = rst_n & !lock, which is also sch_en (lock high:
//   Schmitt triggers off, no clock, state held in reset, code = pin).
// - No reset synchroniser: RDY rises while clk is still (the tester clocks only
//   after EN has been high for 5 us) and lock is static (OTP), so the release
//   meets recovery without one. flow/constraint.sdc bounds these paths.
module tm_ctrl (
    input  logic       clk,
    input  logic       din,
    input  logic       rst_n,
    input  logic       lock,
    input  logic [4:0] pin,
    output logic [4:0] code,
    output logic       sch_en
);
  localparam logic [15:0] ENTER = 16'hB4E2;
  localparam logic [15:0] EXIT = 16'h4B1D;

  logic        arst_n;  // asynchronous reset of every register, active low
  logic [15:0] key;  // key shift register
  logic [ 4:0] code_q;  // shifted code
  logic        entered;  // ENTER seen: SHIFT or HOLD (IDLE = !entered)
  logic        taken;  // fifth code bit sampled: override active
  logic        held;  // EXIT seen: HOLD
  logic [ 3:0] fresh_n;  // bits taken since the clear, saturating at 15

  logic [15:0] window;  // key register with the incoming bit
  logic        enter_hit;  // ENTER completes on this edge in IDLE
  logic        code_last;  // this edge samples M0
  logic        exit_hit;  // EXIT completes on this edge

  assign arst_n    = rst_n & ~lock;
  assign sch_en    = arst_n;

  assign window    = {key[14:0], din};
  assign enter_hit = !entered && (window == ENTER);
  assign code_last = entered && !taken && key[4];
  assign exit_hit  = taken && !held && (fresh_n == 4'd15) && (window == EXIT);

  // Key register: marker on ENTER, cleared after the fifth code bit, else shifts.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) key <= '0;
    else if (enter_hit) key <= 16'h0001;
    else if (code_last) key <= '0;
    else key <= window;
  end

  // Shifted code, loaded once on the edge that samples M0.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) code_q <= '0;
    else if (code_last) code_q <= {key[3:0], din};
  end

  // State flags: IDLE -> SHIFT (entered) -> override (taken) -> HOLD (held).
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      entered <= 1'b0;
      taken   <= 1'b0;
      held    <= 1'b0;
    end else begin
      if (enter_hit) entered <= 1'b1;
      if (code_last) taken <= 1'b1;
      if (exit_hit) held <= 1'b1;
    end
  end

  // Fresh bits since the clear, for the EXIT match.
  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) fresh_n <= '0;
    else if (code_last) fresh_n <= '0;
    else if (taken && fresh_n != 4'd15) fresh_n <= fresh_n + 4'd1;
  end

  // Pins until the code is taken; the shifted code from then on.
  assign code = taken ? code_q : pin;

endmodule
