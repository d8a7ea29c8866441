# Test-mode controller (tm_ctrl)

`rtl/tm_ctrl.sv` lets a production tester set the 5-bit offset-trim code
through the buffer's own inputs (architecture, section "Logic: tm_ctrl").

    module tm_ctrl (input clk, din, rst_n, lock, input [4:0] pin,
                    output [4:0] code, output sch_en);

| port | from / to | meaning |
|---|---|---|
| clk | Schmitt trigger of IN+ | data sampled on its rising edge |
| din | Schmitt trigger of IN- | the tester changes it on falling edges of IN+ |
| rst_n | bias block's RDY | asynchronous reset of every register, low while EN is low |
| lock | OTP fuse | high: code = pin, registers held in reset, Schmitts off |
| pin[4:0] | TRIM_S, TRIM_M3..0 | bit 4 = S (1 = negative), bits 3..0 = M |
| code[4:0] | trim DAC | same coding as pin |
| sch_en | both Schmitt triggers | rst_n & !lock |

## Keys and states

| state | leaves on | outputs |
|---|---|---|
| IDLE | the last 16 bits of din, first bit as bit 15, equal ENTER = 16'hB4E2 | code = pin |
| SHIFT | five bits S, M3, M2, M1, M0; at the fifth the shifted code overrides the pins and the key register is cleared | code = pin until the fifth bit, then the shifted code |
| (SHIFT, code taken) | 16 fresh bits equal to EXIT = 16'h4B1D | shifted code |
| HOLD | rst_n low (EN low) or lock high | shifted code; nothing on the pins changes it |

- The key register doubles as the bit counter in SHIFT: ENTER loads a single 1
  (a marker), which reaches bit 4 after four code bits; the edge that samples M0
  loads the code.
- Once the code is taken, HOLD shows the same outputs as the rest of SHIFT, so
  EXIT changes no port: synthesis keeps 22 registers (key[14:0], the code, two
  state flags) and drops the EXIT match and its count. The RTL keeps them, and
  the bench checks the HOLD flag on the RTL.
- lock and rst_n reset every register asynchronously (arst_n = rst_n & !lock =
  sch_en). No synchroniser: RDY rises while clk is still, and lock is static.
- A slow signal cannot enter: in follower operation IN- follows IN+ with a lag
  and an offset, so din reads the same at every rising clk, and ENTER (runs of
  one bit) needs alternation. The limit: a random signal that turns right at a
  Schmitt threshold leaves the order of the two crossings to noise; the bench
  saw 1 bit in 43 differ on such a signal (tb, case 11). With lock high
  (burnt parts) the Schmitts are off and the question does not arise.

## Build and benches

| command | does | figure |
|---|---|---|
| `make logic` | Yosys (synth/tm_ctrl.tcl, read_slang, tt Liberty) then synth/spice_writer.py: build/tm_ctrl/tm_ctrl.spice, `.subckt tm_ctrl VDD VSS clk din rst_n lock pin4..pin0 code4..code0 sch_en`, X instances of the kit cells in the kit's pin order | 65 cells, 854.6 um2 (tt Liberty), 943 transistors |
| `make logic-test` (benches/logic.sh) | tb/tm_ctrl_tb.sv and tb/tm_ctrl_reset_tb.sv in Icarus (iverilog -g2012) on the RTL | failures = 0, unknown_outputs = 0 |
| `make logic-test-gates` | the same two benches on the Yosys gate netlist with the kit's Verilog cell models (functional, unit delay) | failures = 0, unknown_outputs = 0 |
| `make flow` (benches/flow.sh) | ORFS, platform sky130hd (flow/config.mk, flow/constraint.sdc), into build/flow; then flow/slack.tcl at each corner alone | violations = 0, setup_slack_ns = 18.039, hold_slack_ns = 0.290 |
| `make logic-png` | doc/tm_ctrl_layout.png from the flow's GDS | |
| benches/tm_ctrl_gates.sp | the gate netlist on the kit's transistor netlists in ngspice: ENTER, code -5, EXIT at 10 MHz | tt: code_seen = -5, code_ok = 1, idle_ok = 1, lock_ok = 1 |

**tb/tm_ctrl_tb.sv** runs a reference model, written apart from the RTL, beside
the design and counts every mismatch of code, sch_en and (on the RTL) the HOLD
flag, checked before and after each rising edge: (1) the tester's sequence,
pins moved in HOLD, keys repeated in HOLD; (2) the override between the fifth
bit and EXIT; (3) EXIT needing 16 fresh bits; (4) ENTER with each bit wrong;
(5) wrong keys (EXIT alone, halves swapped, shifted, alternating); (6) din held
low and high; (7) EXIT straight after ENTER; (8) lock raised mid-ENTER,
mid-code and in HOLD; (9) reset mid-shift; (10) aborted shifts and retries (an
ENTER cut short and sent again; a code cut short, EN low, the whole sequence
again; a second programming after EN low); (11) slow analog-like inputs: IN+
and IN- (IN- following with a lag and an offset, 2 mV rms noise each) through
Schmitt models at 0.6/0.4 VDD, as sines at 100 kHz and 1 MHz, a 500 kHz square
with 200 ns edges, a small sine, a slow random signal, and a din that changes at
most every second clock: no ENTER in any, and the same din at every edge in
each deterministic one; (12) 400 random actions with seed 20240611. It fails
itself if it reached SHIFT, the code or HOLD fewer than 10 times. Last run:
23,603 checks, ENTER 40, code taken 36, HOLD 35, failures = 0.

**tb/tm_ctrl_reset_tb.sv** starts with every register and input unknown and
counts output bits that are x or z after rst_n falls, with inputs at several
values and clk toggling, with lock high, after the release, and after a second
reset: 100 looks, unknown_outputs = 0.

## Flow and timing

flow/constraint.sdc: clk 100 ns (10 MHz); 5% derate early and late; inputs
driven like sky130_fd_sc_hd__inv_2, outputs loaded with 10 fF. din is launched
by the falling edge of clk (the tester changes it there), with up to 25 ns of
skew between the two Schmitt triggers (-max 25, -min 0). code has 30 ns from
the rising edge (the trim DAC settles over microseconds). pin and lock to the
outputs, and rst_n and lock to the registers' resets (recovery), keep a 20 ns
bound with no hold check (static and asynchronous inputs). The flow times at
the kit's slow and fast corners (CORNERS = slow fast: ss 100 C 1.60 V and
ff -40 C 1.95 V, which bound the chip's 1.71 to 1.89 V and -40 to 85 C), with
HOLD_SLACK_MARGIN 0.1 ns.

Last run (benches/flow.sh, NUM_CORES = 2, 75 s for the flow): 111 instances,
1,119 um2 of cells in a 2,430 um2 die (55% utilisation), 0 routing violations.
Worst slack, each corner read alone on the flow's extraction:

| corner | setup (ns) | hold (ns) |
|---|---|---|
| slow (ss_100C_1v60) | 18.039 (lock to sch_en, 20 ns bound) | 0.950 |
| fast (ff_n40C_1v95) | 19.282 | 0.290 (key shift register) |

The worst din path at slow has 22.6 ns of setup slack. The flow synthesises the
RTL with its own Yosys script (67 cells); the netlist that ngspice simulates is
synth/tm_ctrl.tcl's (65 cells); both come from the same RTL.

![tm_ctrl routed, sky130hd](tm_ctrl_layout.png)

## Transistor-level check

benches/tm_ctrl_gates.sp at tt (1.8 V, 27 C, the kit's tt .lib and the kit's
cell netlists, plain ngspice, one thread): rst_n low until 200 ns, then ENTER,
S = 1 M = 0101, EXIT at 10 MHz with 5 ns edges through 1 kohm; at 1000 ns code =
pins (idle_ok = 1); after EXIT the pins move and code still reads -5
(code_seen = -5, code_ok = 1); with lock high code = pins = +10, sch_en low
(lock_ok = 1). 4.8 us of transient took 67 s (88 s with the .lib load).
