# sika-rail datasheet

sika-rail is a rail-to-rail unity-gain buffer IP for SKY130 (sky130A). It runs from 1.71 to
1.89 V over -40 to 85 C, settles within 2 us of enable, and drives 10 kohm to VDD/2 in parallel
with 20 pF. It is meant for the signal-monitoring channel of a duty-cycled sensor hub, where the
buffer is powered down between samples.

Its offset is trimmed in production through the buffer's own input pins. A small test-mode
controller listens on IN+ (clock) and IN- (data) for an enter key, a 5-bit sign-magnitude trim
code and an exit key, and the code steers a current DAC between the input stage's loads. Once
the tester has found the code, it is burnt into OTP together with a lock bit. From then on the
trim pins set the code and test mode can no longer be reached.

The input stage has an nfet_01v8_lvt pair and a pfet_01v8 pair with a one-transistor switch
that hands the tail current from one to the other, so the input range reaches 0.15 V from either
rail. A folded-cascode summing stage drives a class-AB output with translinear control and
Miller compensation. Schmitt triggers on IN+ and IN- feed the controller.

```
 IBIAS  EN                                    LOCK  TRIM_S TRIM_M3..0
   |    |                                       |        |
 +-v----v-+  PB NB PCAS NCAS VSW EN_I ENB        |        |
 |  bias  |------------------------+             |        |
 +--------+--RDY--+   IDAC         |             |        |
 INP --+--------->+-------------+  |             |        |
 INN --|--+------>| input_stage |-XP1,XP2--+---------------------------+
       |  |       | n + p pairs |-XN1,XN2--|->[summing_stage]--GP,GN-->[output_stage]--+--> OUT
       |  |       +-------------+          |   folded cascode,          class AB,     |
       |  |           [trim_dac]<-12 gates-[trim_dec]<-code[4:0]-[tm_ctrl]<-pins, LOCK   |
       |  |      sinks from XP1 or XP2                 ^clk   ^din   |sch_en          |
       +--|-->[schmitt]--------------------------------+      |      v                |
          +-->[schmitt]---------------------------------------+  (both Schmitts)      |
 in use and in every bench: OUT --[fb_gate]-- INN; load 10 kohm to VDD/2 and 20 pF ----+
```

The feedback gate (fb_gate) is not part of the IP. It is the chip's transmission gate from OUT
to IN-, which closes the unity-gain loop in operation and which the tester opens while it
shifts a code in. Every whole-buffer figure in this datasheet includes it.

## Pins

The subcircuit is `sika_rail VDD VSS IBIAS EN INP INN OUT TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0
LOCK`.

| pin | direction | level | meaning |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | supply |
| VSS | supply | 0 V | ground |
| IBIAS | current input | 10 uA into the pin, one NMOS VGS above VSS | bias reference, an NMOS diode to VSS. The diode stays in place with EN low, so the chip's bias source stays in compliance. |
| EN | digital input | CMOS, VSS or VDD | high enables the buffer. Low powers it down and resets the controller. |
| INP (IN+) | analog input | 0.15 V to VDD-0.15 V in operation, VSS to VDD as the tester's clock | non-inverting input. In test mode it carries the tester's clock. |
| INN (IN-) | analog input | as INP | inverting input, tied to OUT through the feedback gate. In test mode, with the gate open, it carries the tester's data. |
| OUT | analog output | 0.15 V to VDD-0.15 V | buffer output. High impedance with EN low. |
| TRIM_S | digital input, static | CMOS | sign of the trim code from OTP (1 = negative) |
| TRIM_M3..TRIM_M0 | digital inputs, static | CMOS | magnitude of the trim code from OTP, 0 to 15, TRIM_M3 the MSB |
| LOCK | digital input, static | CMOS | OTP lock bit. High: the trim pins set the code, the Schmitt triggers are off and test mode is unreachable. |

The trim code c runs from -15 to +15. It is +M with TRIM_S low and -M with TRIM_S high, where M
is TRIM_M3..TRIM_M0. A positive code raises the offset Vos = V(OUT) - V(INP) by one step per
code, and +0 and -0 give the same offset. For example, TRIM_S = 1 with TRIM_M3..0 = 0101 is
code -5.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| bias current into IBIAS | 10 uA from the chip's bias source |
| input range (IN+) | 0.15 V to VDD-0.15 V |
| load on OUT | 10 kohm to VDD/2 in parallel with 20 pF |
| feedback | OUT to IN- through the feedback gate: nfet_01v8_lvt W=10 um L=0.15 um in parallel with pfet_01v8_lvt W=20 um L=0.35 um, closed in operation |
| trim pins and LOCK | static, driven from OTP |
| test-mode clock on IN+ | up to 10 MHz, high and low at least 40 ns |

The corners of the figures below are tt (typical process, 1.8 V, 27 C), ss_cold (slow, 1.71 V,
-40 C, resistors and capacitors high) and ff_hot (fast, 1.89 V, 85 C, resistors and capacitors
low).

## Electrical characteristics

Every figure in this section comes from the CI run of 1bc250d (2026-12-26) on the extracted
core, unless its row says schematic. The extracted core is the drawn input stage and trim DAC
extracted from their layout with their wiring capacitance, the other leaf cells as schematics
with estimated wire loads, and the controller as the kit's standard-cell transistor netlists.
The benches wrap the buffer in the bias source, drivers of 1 kohm, the feedback gate and the
rated load.

Min and Max are the extremes over the three corners and over every input, code or mismatch seed
that the condition names. Typ is the tt figure, the worst at tt where the condition names
several. A dash means that the bench does not run there.

| parameter | condition | min | typ | max | unit | limit | netlist, bench |
|---|---|---|---|---|---|---|---|
| supply current, enabled | EN high, lock high, code 0, IN+ at VDD/2 | - | 246.6 | 267.4 (ff_hot) | uA | 400 at tt | extracted core, supply (tt, ff_hot) |
| supply current, disabled | EN low, lock high, largest of IN+ at 0.15 V, VDD/2 and VDD-0.15 V and of IN- at either rail with the gate open | - | 0.0016 | 0.082 (ff_hot) | uA | 1 at ff_hot (stretch) | extracted core, supply (tt, ff_hot) |
| untrimmed offset, sigma | IN+ at VDD/2, code 0, 40 mismatch seeds | - | 896 | - | uV | none | extracted core, trim (tt) |
| offset at code -15 | IN+ at VDD/2, no mismatch | -5.07 (ff_hot) | -4.30 | -3.80 (ss_cold) | mV | | extracted core, trim_step |
| offset at code +15 | IN+ at VDD/2, no mismatch | 3.61 (ss_cold) | 4.02 | 4.42 (ff_hot) | mV | | extracted core, trim_step |
| trim step | each of the 30 steps from code -15 to +15, IN+ at VDD/2 (typ: mean at tt) | 245.9 (ss_cold) | 277.6 | 320.7 (ff_hot) | uV | 200 to 450, every step | extracted core, trim_step |
| trimmed offset, code on the pins | IN+ at VDD/2, 40 mismatch seeds, each seed's code from the two-point rule below, lock high | 2.42 | 138.6 (40 of 40 within 250) | 138.6 | uV | 38 of 40 within 250 | extracted core, trim (tt) |
| trimmed offset, tester procedure | the whole procedure in transient, 2 mismatch seeds at each corner | 33.1 | 57.2 | 112.5 (ss_cold) | uV | 250 | extracted core, tester |
| trimmed offset drift | 0 to 70 C, 40 mismatch seeds | 0.004 | 2.71 | 2.71 | uV/C | 2 (stretch, missed) | extracted core, trim (tt) |
| follower error, \|OUT - IN+\| | IN+ from 0.15 V to VDD-0.15 V, code 0, no mismatch | 0.26 (ss_cold) | 0.43 | 0.94 (ff_hot) | mV | 3 | extracted core, follower |
| unity-gain bandwidth | IN+ at VDD/2 | 7.59 (ff_hot) | 9.02 | 12.03 (ss_cold) | MHz | | extracted core, loop |
| unity-gain bandwidth | IN+ at 0.15 V, VDD/2 and VDD-0.15 V | 4.72 (ff_hot, VDD-0.15 V) | 6.11 | 29.5 (ss_cold, 0.15 V) | MHz | 4 | extracted core, loop |
| phase margin | IN+ at 0.15 V, VDD/2 and VDD-0.15 V | 65.8 (ff_hot, VDD/2) | 71.5 | 89.5 (tt, 0.15 V) | deg | 55 | extracted core, loop |
| phase margin | ss_cold, IN+ at 0.45, 0.55 and 0.65 V (the pairs' handover) | 76.1 | - | 79.6 | deg | 55 | extracted core, loop (ss_cold) |
| DC loop gain | IN+ at VDD/2 | 69.8 (ff_hot) | 74.3 | 76.1 (ss_cold) | dB | 80 (stretch, missed) | extracted core, loop |
| DC loop gain | IN+ at 0.15 V and VDD-0.15 V | 46.6 (ff_hot, VDD-0.15 V) | 53.5 | 78.7 (ss_cold, 0.15 V) | dB | 55 (stretch, missed) | extracted core, loop |
| PSRR from VDD, closed loop, 100 kHz | IN+ at 0.15 V, VDD/2 and VDD-0.15 V | 36.9 (ff_hot, VDD-0.15 V) | 39.6 | 47.3 (ss_cold, 0.15 V) | dB | 40 (stretch, missed) | extracted core, loop |
| PSRR from VDD, closed loop, 1 MHz | the same | 17.4 (ff_hot, VDD-0.15 V) | 19.8 | 27.4 (ss_cold, 0.15 V) | dB | 20 (stretch, missed) | extracted core, loop |
| input noise density, estimate | IN+ at VDD/2, 10 kHz, .noise of the whole buffer in unity gain, with the bench's 1 kohm source | 58.4 (ss_cold) | 67.2 | 78.7 (ff_hot) | nV/rtHz | 45, 30 at tt (stretch, missed) | extracted core, loop |
| wake-up time | EN rising to OUT within 1 mV of final, codes -15, 0 and +15, IN+ at VDD/2 and 0.2 V | 0.222 | 0.555 | 0.601 (ss_cold, 0.2 V, +15) | us | 2 | extracted core, wakeup |
| start-up time | VDD, bias supply and EN ramped together over 10 us, IN+ at 0.2 V, OUT within 1 mV of final after VDD is up | 0.008 | 0.012 | 0.012 | us | 2 | extracted core, startup |
| output-stage quiescent current | IN+ at VDD/2, code 0 | 134.8 (ss_cold) | 164.4 | 184.4 (ff_hot) | uA | | extracted core, oppoint |
| feedback gate on-resistance | largest over 0.15 V to VDD-0.15 V | 0.32 (ff_hot) | 0.41 | 0.85 (ss_cold) | kohm | 2 | schematic, fb_gate |
| feedback gate capacitance at IN- | | 40.1 | 40.1 | 40.6 | fF | 800 | schematic, fb_gate |
| Schmitt trigger thresholds | IN rising / falling | 1.05 / 0.62 (ss_cold) | 1.09 / 0.71 | 1.14 / 0.79 (ff_hot) | V | | schematic, schmitt |
| Schmitt trigger hysteresis | | 0.35 (ff_hot) | 0.38 | 0.42 (ss_cold) | V | | schematic, schmitt |
| Schmitt trigger delay | 5 ns input edges, 10 fF load | 2.77 | 2.97 | 3.23 (ss_cold) | ns | 25 | schematic, schmitt |
| Schmitt trigger current, each | lock low, EN high, input at VDD/2 | 0.99 (ss_cold) | 1.81 | 2.70 (ff_hot) | uA | 5 | schematic, schmitt |

The trim code is found at IN+ = VDD/2 and corrects the offset where the n-pair carries the
input. Where the p-pair carries it (IN+ at 0.2 V, for example) the trim does not hold. The
offset there has an estimated sigma of 1.33 mV at tt, mostly the p-pair's own 1.04 mV, which the
code does not correct (make offset-terms, run of 3dd6e36, extracted core).

In the start-up run OUT ends at 0.1997 to 0.1999 V for IN+ at 0.2 V and never rises above VDD.
The supply-current rows are taken with lock high, so they hold for a locked part. A part with
lock low and EN high also runs its two Schmitt triggers, which adds up to twice the Schmitt
trigger current above.

## Trimming and the tester procedure

The tester trims each part before its OTP is programmed, and the procedure assumes that the trim
pins read code 0 while it works. It measures the offset, shifts a code in through IN+ and IN-,
measures again, and from the two readings computes the code to burn. Every pass of the
procedure starts from EN low. The controller holds a shifted code until EN falls, and an aborted
shift would leave it waiting for code bits, so EN low is the one clean starting point. The
figures in this section come from the CI run of 1bc250d, extracted core.

### Entering test mode and shifting a code

With lock low and EN high, the controller samples IN- on every rising edge of IN+ and watches
the last 16 bits. The tester changes IN- on the falling edges of IN+, so the data is stable for
half a period on either side of the sampling edge. A shift is 37 bits, most significant bit
first:

| bits | content |
|---|---|
| 16 | ENTER key, 0xB4E2 |
| 5 | the code: S, M3, M2, M1, M0 (S = 1 for a negative code) |
| 16 | EXIT key, 0x4B1D |

After the fifth code bit the shifted code overrides the trim pins. The EXIT key then puts the
controller in its hold state, where nothing on the pins changes the code until EN falls. Neither
key is all ones, all zeros or a repeated pattern. In follower operation IN- follows IN+ with a
small lag, so the sampled bits do not alternate as the keys do, and a slow analog signal does not
enter test mode. A locked part cannot enter it at all.

The clock runs at up to 10 MHz, with high and low at least 40 ns each, at full swing between VSS
and VDD. The Schmitt thresholds in the table above decide the levels. The routed controller
meets timing at 10 MHz at the kit's slow and fast Liberty corners with a 5% derate (setup slack
18.04 ns, hold slack 0.29 ns), with its data launched on the falling clock edge and up to 25 ns
of skew allowed between the two Schmitt triggers.

One pass of the tester, as the tester bench runs it:

1. EN low for at least 1 us, then EN high with the feedback gate closed.
2. Wait 5 us and measure Vos(0) as the mean of V(OUT) - V(IN+) over 10 us.
3. Open the feedback gate, then drive IN- (50 ns later), then start the clock (50 ns later).
   IN+ falls from its level to VSS at the start of the first bit.
4. Clock ENTER, the code and EXIT at 100 ns a bit (3.7 us). After the last bit IN+ returns from
   VDD straight to its level, so no extra rising edge is made.
5. Release IN- (50 ns after the last bit), then close the feedback gate (50 ns later).
6. Wait 5 us and measure Vos(code) over 10 us.

The order of step 3 and step 5 matters. Driving IN- with the gate closed would fight OUT
through the gate, and closing the gate while IN- is still driven would put the driver into the
loop during the measurement.

![tester timing](tester_timing.png)

The diagram draws one pass of code -5 from the tester bench's own waveforms and times (made by
`python3 doc/timing.py`). Breaks leave out time, and the bits between them are drawn to scale.

### Computing the code

The tester uses the typical step s_nom = 278 uV (tt, 27 C, 277.7 uV in the table above) for its
first guess. Rounding is to
the nearest integer with halves away from zero, and a code is always clamped to -15..+15.

1. Measure Vos(0). A part with |Vos(0)| above 15.5 s_nom (4.31 mV) is beyond the trim range and
   is rejected.
2. Shift c1 = round(-Vos(0) / s_nom), or +1 where that gives 0, so that the part's own step can
   be measured. From the pass's two readings the part's step is
   s = (Vos(c1) - Vos(0)) / c1.
3. If s lies outside 200 to 450 uV (a code that did not take, an aborted shift, a wrong sign),
   the pass is repeated from EN low. Otherwise a part with |Vos(0)| above 15.5 s is rejected,
   and if |Vos(c1)| is at most s/2, c1 is the code.
4. Else shift c2 = c1 + round(-Vos(c1) / s) and check its step (Vos(c2) - Vos(0)) / c2 in the
   same way. c2 is then the code. If c2 is 0, a pass without a shift gives the final Vos(0).

A pass is also repeated when |V(IN-) - V(OUT)| exceeds 50 uV in a measurement window, which
shows a driver left on IN-. The procedure allows two repeats in all, and the next failed pass
rejects the part. Every Vos(0) reading of one part must agree within 100 uV, else the procedure
stops without a decision.

Each reading carries the buffer's own noise, which sets the window and the agreement band.
Over a 10 us window one reading has an rms noise of 14, 16 and 19 uV at ss_cold, tt and ff_hot,
and the Vos(0) readings of the first two passes differ by 13, 16 and 19 uV rms (model bench in
the CI run of 1bc250d, from .noise of the whole buffer, an estimate). The band is more than five
times that spread, while a bench or a contact that measures another part moves Vos(0) by far
more. Shorter windows would save little tester time and cost yield. Over 1 us one reading
carries 23 to 35 uV rms, as much as a 50 uV band, and the noise then moves the code decisions
as well. A measure-only pass takes 16 us and a shift pass 34.9 us, so a part needs 51 to 86 us
without repeats. The trim yield below runs these decisions with the noisy readings.

Two examples from the tester bench:

- tt, seed 1: Vos(0) = +1163.7 uV gives c1 = -4. Vos(-4) = +57.2 uV, so s = 276.6 uV and
  |Vos(-4)| is below s/2. Code -4 is kept, in two passes.
- ff_hot, seed 1: Vos(0) = +1057.4 uV gives c1 = -4. Vos(-4) = -202.5 uV, so s = 315.0 uV and
  |Vos(-4)| is above s/2. c2 = -4 + round(0.64) = -3 gives Vos(-3) = +89.2 uV, a step of
  322.7 uV. Code -3 is kept, in three passes.

The code-shift bench enters codes +15, -15 and -10 at 10 MHz at every corner. Each code is its
own run, which starts from EN low. All three were held on the controller's code nets without
error, and the offset moved by 248.6 to 317.1 uV per code, in line with the trim step.

### Burning the lock

When the code is found, the tester programs its sign into TRIM_S and its magnitude into
TRIM_M3..TRIM_M0, and burns LOCK. With LOCK high the controller is held in reset, the pins set
the code whatever the controller held, and both Schmitt triggers are off, so test mode cannot be
reached and the Schmitt triggers draw no current. The lockout bench clocks a full ENTER, code
and EXIT sequence into a locked part at every corner and sees no change of the code.

## Power-down and wake-up

EN high enables the buffer. With EN low every internal node is driven to a rail, the controller
is reset and the trim DAC is off. In the float bench the EN-low state reached from all nodes low
and from all nodes high differs by at most 0.37 mV on any node (limit 10 mV). The pins are as
follows with EN low:

| pin | state with EN low |
|---|---|
| VDD, VSS | supplies. The disabled current is 0.0016 uA at tt and 0.082 uA at ff_hot (0.24 uA at fs, 1.71 V, 85 C in the crossings run). Standard-VT headers in the sources of the output PMOS and its diode stack cut the lvt PMOS leakage into OUT. |
| IBIAS | still sinks the 10 uA through its NMOS diode. This current is not part of the disabled current. |
| EN | low |
| INP, INN | high impedance. Both input pairs are off and the Schmitt triggers are disabled with their outputs low. |
| OUT | high impedance, held by the load (VDD/2 through the 10 kohm) |
| TRIM_S, TRIM_M3..0, LOCK | CMOS inputs. The trim DAC is off, so the code has no effect. |

The figures in the table come from runs that start in the EN-low state. EN falling from high is
run by the code-shift bench. With lock low, its entry of -15 is shifted in and held after EXIT,
and after the held code has been measured EN goes low for 1 us and high again, with the feedback
gate closed and IN+ at VDD/2. Code -15 sets all five code nets high, so each of them has to
fall. When EN falls the controller is reset and the code nets return to 0. While EN is low OUT
sits at VDD/2, held by the load, and after EN rises it comes back to the code-0 value that the
same run measured before the entry. Both times run from EN crossing VDD/2 at the pin.

| corner | code nets below 0.3 VDD after EN falls | OUT within 1 mV of its code-0 value after EN rises |
|---|---|---|
| tt | 21.0 ns | 0.295 us |
| ss_cold | 27.8 ns | 0.354 us |
| ff_hot | 16.4 ns | 0.221 us |
| limit | 100 ns | 2 us |

These figures come from the CI run of 1bc250d (extracted core). The code nets stay at 0 after EN
rises at every corner.

The wake-up time runs from EN rising to OUT's last entry within 1 mV of its final value. The
wakeup bench starts from the EN-low state with the code on the pins and lock high (CI run of
1bc250d, extracted core).

| corner | IN+ | code -15 | code 0 | code +15 |
|---|---|---|---|---|
| tt | VDD/2 | 0.432 us | 0.283 us | 0.426 us |
| tt | 0.2 V | 0.555 us | 0.542 us | 0.523 us |
| ss_cold | VDD/2 | 0.391 us | 0.346 us | 0.413 us |
| ss_cold | 0.2 V | 0.599 us | 0.600 us | 0.601 us |
| ff_hot | VDD/2 | 0.587 us | 0.222 us | 0.586 us |
| ff_hot | 0.2 V | 0.548 us | 0.472 us | 0.460 us |

At tt and ff_hot the codes of +15 and -15 wake more slowly at VDD/2, because the DAC's gate
line carries the wiring of the drawn DAC and closes its last millivolts with a tail of about
0.25 us.

## Behavioural model

A Python model of the buffer (model/sika.py) covers what the transistor benches are too slow
for: the trim yield of a large population, and quick estimates of offset per code, gain error,
settling and noise. Each quantity is one function with the symbols of the design. Its
parameters come from short block runs at the corner, which the model bench makes itself
through the same kit models and netlists as the other benches, and the bench then runs the
whole buffer's wake-up at that corner and compares the two. The model's figures below come
from the model bench at tt, ss_cold and ff_hot in the CI run of 1bc250d, extracted core.

| parameter | block run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| offset step per code, (Vos(+15) - Vos(-15)) / 30 | input stage, DAC, summing stage at EN high, output stage's inputs held | 275.4 uV | 245.1 uV | 313.5 uV |
| bias lines settled within 2 % (PCAS the slowest) | bias, summing and output stages from EN low, XP and XN held | 0.275 us | 0.311 us | 0.247 us |
| DAC's share within 1 mV, code +15, IN+ at VDD/2 | bias, decoder, DAC and input stage from EN low (dac_line) | 0.396 us | 0.356 us | 0.574 us |
| p-pair tail at half its final current, IN+ at 0.2 V | the same run at 0.2 V | 0.396 us | 0.436 us | 0.363 us |
| lowest input the n-pair follows alone (switch held off) | input stage, DC sweep | 0.424 V | 0.491 V | 0.366 V |
| compensation capacitor Cc (each of two) | the output stage's MIM capacitor as drawn | 1.265 pF | 1.421 pF | 1.117 pF |
| loop at VDD/2: integrator, doublet zero and pole, output pole | the loop bench's return ratio, fitted | 7.83, 5.00, 11.26, 11.81 MHz | 8.65, 4.77, 13.64, 13.64 MHz | 7.18, 4.41, 8.61, 9.03 MHz |
| loop at 0.2 V | the same | 10.09, 6.46, 22.38, 22.38 MHz | 10.97, 5.19, 21.75, 22.81 MHz | 10.59, 7.36, 20.08, 20.08 MHz |

The wake-up envelope works like this. After EN rises OUT is not driven until the signal path's
slowest bias line has settled, and the load holds it at VDD/2. Below the n-pair's lowest input
OUT can only follow down to that level until the p-pair's tail has come up through the
switch. OUT then slews at the active tail's current over both compensation capacitors and
settles through the fitted loop, while the DAC's share of the offset follows its line's charge.
The wake-up ends when OUT stays within 1 mV of its final value.

| corner | IN+ | code -15 model / transistors | code 0 | code +15 |
|---|---|---|---|---|
| tt | VDD/2 | 0.425 / 0.432 us | 0.275 / 0.283 us | 0.426 / 0.426 us |
| tt | 0.2 V | 0.571 / 0.555 us | 0.551 / 0.542 us | 0.537 / 0.523 us |
| ss_cold | VDD/2 | 0.371 / 0.391 us | 0.311 / 0.346 us | 0.371 / 0.413 us |
| ss_cold | 0.2 V | 0.620 / 0.599 us | 0.620 / 0.600 us | 0.621 / 0.601 us |
| ff_hot | VDD/2 | 0.586 / 0.587 us | 0.247 / 0.222 us | 0.589 / 0.586 us |
| ff_hot | 0.2 V | 0.547 / 0.548 us | 0.488 / 0.472 us | 0.465 / 0.460 us |

The largest difference is 3.0 % at tt, 10.2 % at ss_cold and 11.4 % at ff_hot, against the 15 %
that the model must hold.

The model's offset step is 0.8 % below the trim_step bench's mean step at each corner (277.6,
247.1 and 316.2 uV at tt, ss_cold and ff_hot). Its block run holds the output stage's inputs
at fixed levels, and the difference has not been traced further. Its gain error from the DC loop gain, 1 / (1 + A0), is 193, 156 and 323 ppm at
VDD/2 (tt, ss_cold, ff_hot), which puts OUT 0.10, 0.07 and 0.24 mV above IN+ at 0.2 V from the
load's pull towards VDD/2. The follower bench's error also moves from VDD/2 to 0.2 V, because its systematic offset also changes as the tail moves from the n-pair to the
p-pair, which the model does not include. The follower error limits in the table above come
from the bench, not from the model.

Input noise is an estimate from ngspice's .noise analysis of the whole buffer at VDD/2 in
unity gain, referred to IN+ and including the bench's 1 kohm source. ngspice has no periodic
noise analysis and its devices are silent in transient, so the controller's clocked logic
(idle with lock high) adds nothing here. The density at 10 kHz is 67, 58 and 79 nV/rtHz at tt,
ss_cold and ff_hot, flicker noise dominates below about 100 kHz, and the rms over 10 Hz to
pi/2 times the UGB is 128, 107 and 143 uV (model bench, CI run of 1bc250d).

![input noise](noise.png)

### Trim yield

The model trims a population of 100,000 parts with the tester procedure's own decisions (the
same code that drives the tester bench): each part's untrimmed offset is drawn from the trim
bench's distribution, each DAC bit's current from the unit mismatch of the drawn DAC, and the
step per code is the model bench's at the corner for every part (the procedure measures each
part's own step anyway). `make yield` runs the three sources and writes the table below.

Every reading of a part carries the buffer's noise. The model bench keeps the output noise
density of its .noise run at the corner, and the model draws each reading as the mean of that
noise over the procedure's window, correlated with the part's earlier readings as the time
between their windows gives. The passes follow each other at once, as on a tester that runs the
shortest timing. A part counts as trimmed when its offset at the final code, without noise, is
within 250 uV, and a part stopped without a decision counts as missed. In CI the model bench
trims 20,000 parts in the same way at each corner, with the untrimmed sigma (896.3 uV) and the
unit sigma (1.42 %) of the table below, and the project's row trim_yield_noise holds the share
within 250 uV to at least 0.95.

<!-- trim yield: written by make yield (model/population.py) -->
Trim yield on the model, 100000 parts a corner (make yield on 378f05a, 2026-12-26, extracted core). Untrimmed offset sigma 896.3 uV from the trim bench's 40 seeds at tt, DAC unit sigma 1.42 % from 40 seeds of the dac_units study at tt, the step from the model bench at each corner, codes found by the tester procedure's own decisions. Every Vos reading carries the noise at OUT from the model bench's .noise at the corner (an estimate), averaged over the procedure's 10 us window, with the passes following each other at the procedure's timing. A part is trimmed when its offset at the final code is within 250 uV.

| corner | model step | one reading, rms | Vos(0) of the first two passes, difference rms | within 250 uV | no decision (Vos(0) readings more than 100 uV apart) | rejected (beyond the range) | largest trimmed \|Vos\| |
|---|---|---|---|---|---|---|---|
| ff_hot | 313.5 uV | 18.7 uV | 19.0 uV | 100000 of 100000 (100.000 %) | 0 | 0 | 227.6 uV |
| ss_cold | 245.1 uV | 13.9 uV | 13.4 uV | 99999 of 100000 (99.999 %) | 0 | 1 | 187.2 uV |
| tt | 275.4 uV | 16.0 uV | 15.9 uV | 100000 of 100000 (100.000 %) | 0 | 0 | 216.2 uV |
<!-- end of trim yield -->

![trim yield](trim_yield.png)

## Curves

The curves come from the CI run of 1bc250d, extracted core (`make plots` draws them from that
run's files): the offset against the trim code at the three corners, the wake-up at tt, the
loop gain at tt with IN+ at VDD/2 and the follower error at the three corners.

![offset against code](trim_transfer.png) ![wake-up](wakeup.png)
![loop gain](loop.png) ![follower error](follower.png)

At VDD/2 the follower error equals the buffer's systematic offset, the offset at code 0 with no
mismatch (-0.14, -0.09 and -0.32 mV at tt, ss_cold and ff_hot, make offset-terms on the
extracted core, design notes), which the trim removes together with the random part. Towards the ends of the range
the error grows, most at the upper end, where the loop gain is lowest. The follower bench's ramp
passes every input level in both directions, so each corner draws two close traces.

## Not yet met

These points are open, and the sign-off run lists them. All of them are stretch targets, which
gate nothing. The crossing figures come from one run of each block's shortest bench outside CI,
at the crossings of process, supply, temperature and passives that the operating conditions
allow (`make crossings`, commit 3dd6e36, extracted core). Every binding row is met there.

- **Trimmed offset drift.** The worst of the 40 seeds drifts 2.71 uV/C from 0 to 70 C, and 8
  of the 40 exceed the 2 uV/C stretch target (trim bench, CI run of 1bc250d, extracted core).
  The trim step grows with temperature, so a large correction drifts with it. A DAC reference with a negative temperature coefficient would
  cancel this and is not built.
- **DC loop gain.** The targets of 80 dB at VDD/2 and 55 dB at 0.15 V from a rail are missed
  (69.8 dB at ff_hot at VDD/2 and 46.6 dB at ff_hot at VDD-0.15 V, down to 45.6 dB at the
  crossings). The cascodes' intrinsic gain and the output PMOS in triode near the upper rail set
  it. Gain-boosted cascodes were not tried.
- **Input noise.** The estimate from .noise reads 67 nV/rtHz at 10 kHz at tt and 58 to 79
  nV/rtHz over the corners and crossings, against 30 at tt and 45 everywhere. The summing
  mirror gives over 90 % of it. Three attempts at a quieter mirror cost phase margin or the
  mirror's headroom.
- **PSRR with IN+ at VDD-0.15 V at the hot corners.** It reads 36.9 dB at 100 kHz and 17.4 dB at
  1 MHz at ff_hot (down to 36.1 and 16.6 dB at the hot crossings) against 40 and 20 dB. It is met
  at 0.15 V and VDD/2 everywhere.
- **MNO's headroom at IN+ 0.15 V.** It keeps 38 to 40 mV of VDS - VDSAT at ff_hot and fs, 1.71 V,
  85 C against the 50 mV design target. The follower error there is 1.2 mV at most.
