# Design notes

Each failure met on the way, with its cause and the fix. Figures are from the schematic unless a note
says otherwise.

## Circuits

**OTA driver replica ratio.** The 1/20 replica of the second-stage driver (2.5 um lvt against 50 um)
carried 14 times less current, not 20, which left the second stage at 14 uA and the output common mode
40 mV low. Low-threshold PMOS devices under about 10 um lose up to 30% of their current to the
narrow-width effect. The replica is now 10 um at a 5:1 ratio, with a load-gate diode equal to a load.

**Phase margin at ff_hot.** With a 6 kohm nulling resistor the reset configuration had 58.7 degrees at
ff_hot, because the poly resistor is low there and 1/gm2 is high when hot, so the zero drifted toward
the right half plane. The resistor is now 10 kohm (res_high_po_0p69, l = 20), which gives 65.6 degrees
at ff_hot and 81.8 at tt.

**Trim step 30% low.** The trim DAC's reference diode was one 33 um device and the units 1 um wide, so
the narrow-width shift of the threshold spoiled the mirror ratio (209 nA for 300 nA). The reference is
now drawn in 1 um fingers. The binary weights are single devices of 1 um fingers too (w = 16, nf = 16
for the top bit), which keeps the same area, so the same mismatch per bit, at a third of the device
count.

**Bias mirror ratios.** The 10:3 NMOS ratio of the bias tree gave 2.60 uA at tt and 2.38 uA at ss_cold
for 3 uA, again from narrow-width error between a 1.88 um and a 6.25 um device. Every ratio is now a
count of identical 1 uA fingers (3.005, 2.974 and 3.031 uA at tt, ss_cold and ff_hot). The PMOS
self-cascodes at 0.35 um gave outputs 2 to 4% high and moved ibt by 0.17% per 50 mV of supply, worth
about 40 uV at the output at a full-scale code. They were replaced by true cascodes on their own gate
bias, and ibt now moves 0.026% per 50 mV.

**OTA current over its budget.** With the corrected bias each OTA gets its full 3 uA and drew 69.8 uA
at tt and 74.8 uA at ss_cold, over the 70 uA project row. It passed before only because the bias tree
delivered 2.4 to 2.8 uA. The cause was again width binning. The replica mirror into the load gate
diode (7.45 um against 3.7 um) sat in two width bins, and at ss_cold it passed 0.41 of the replica
current instead of 0.5, so the replicas and with them the drivers ran 21% high (25.8 uA a driver). The
tail ratio (11.3 um against 4.25 um) added 7%. Every device of a current ratio is now 7 um or wider
and of one length, and the OTA draws 57.1 to 60.1 uA over the three corners (`signoff sim
signoff/ladder.toml ota`, schematic).

**Output common mode off vcm.** The start-up bench found the output common mode settling at 0.918 V
against 0.8995 V at tt, so the start-up row (10 mV band) never closed. The common-mode bench then gave
18.5 mV at tt, 12.3 mV at ss_cold and 34.5 mV at ff_hot, with three causes:

1. The trim DAC sank a constant 32 Iu (2.2 uA) from the last OTA's first-stage outputs, which raised
   that OTA's load and driver currents by about a quarter, so the sink gate that the CMFB needs moved
   away from vbcm (+20 to +24 mV on integ3 alone). Fixed: two cascoded PMOS sources return 16 Iu to
   each of tp and tn, with gates on diodes to vdd so their Vsg ignores ripple. The worst error at tt
   fell to 2.7 mV.
2. The kit bins its corner shifts by total device width, so ratios built from different widths or
   finger counts move at ss and ff (the OTA's tail-to-diode ratio is 1.07 at tt, 1.12 at ss and 1.04
   at ff; the vbcm replica of 0.68 um against a 6.8 um sink is 17 mV off at tt and 32 mV at ss). This
   leaves 12.6 mV at ss_cold and 8.0 mV at ff_hot. The same effect spreads the trim DAC's binary
   weights, which are single devices of 2^k fingers, to 0.93 to 1.2 of a step at ss and ff.
3. Mismatch of the small replica, about 6.7 mV sigma by hand, lands on all three outputs.

Two further attempts did not land, and a third one did. A slow correction amplifier in the CMFB (comparing cmfb with vbcm
and driving two extra sinks) held the common mode within 1.1 mV at tt in the transient, but the
stability deck's DC operating point no longer converged, even with .nodeset, and the deck fell back to
a transient operating point with 31 degrees. Rebuilding every OTA and bias ratio from repeated
identical instances brought the corners within about 8 mV but cut pm_diff at tt to 60.05 degrees and
broke the ota bench's probe of the tail device. Both were withdrawn.

The third attempt removes the global replica. Each OTA's own replica diode, the one that sums the
drivers' replica currents (xcmx), is now the CMFB's reference vbcm. It carries 2/5 of one driver's
current, and the sinks are 2.375 times its width at the same length, so the sinks need the diode's own
gate voltage whatever the corner. The plain ratio would be 2.5. The narrower sink offsets the drivers'
lower Vsd (0.9 V against about 1.2 V for the replicas) and the sinks' higher Vds (0.9 V against the
diode's 0.6 V), which left the outputs 2.7 to 4.7 mV low at 2.5. Both ratios sit in one width bin, and
the sinks and the diode went to l = 2 to halve the channel-length modulation (the drivers stay at
l = 1, because at l = 2 their gate capacitance cut pm_diff at ff_hot to 60.9 degrees). With gear
integration the common-mode bench gives 1.65, 1.83 and 2.01 mV as its worst sample at ss_cold, tt and
ff_hot, and start-up meets its row at every corner (44.6, 380.6 and 21.2 us at ss_cold, tt and ff_hot,
`signoff sim signoff/ladder.toml startup`). The bias cell lost its replica branch (2 uA and three
devices). The sinks' gate capacitance (0.65 pF each) now loads the CMFB node beside the 0.2 pF sense
capacitors, which lowers the common-mode loop's crossover to 0.7 to 1.1 MHz with 116 to 126 degrees of
margin.

**Common-mode figures ring under the trapezoidal rule.** With the new sinks the common-mode bench
printed samples that jumped by up to 5 mV from one period to the next, and each integrator's common
mode alternated between two levels from period to period (ff_hot, integrator 1: -6.1, -6.5, -2.3 and
-3.4 mV at the same point of successive periods). The same deck with gear integration gives a smooth
waveform that repeats to 0.05 mV each period, so the jumps are the integration ringing and not the
circuit. With the trapezoidal rule the row read 4.51 mV at ff_hot, against 2.01 mV with gear.

**Bottom-plate estimates differ between cells.** The integrators carried 2% of each MIM capacitor on
its bottom-plate node, while the OTA's Miller capacitors, the CMFB capacitors and the stability
fixture's integrating capacitors carried 12%. The kit's metal3 area capacitance is 12.4 aF/um2 to the
substrate and 86 aF/um2 over metal2, which is 0.6% and 4.3% of the MIM's 2 fF/um2, so 2% is the
likelier figure and 12% loaded the OTA outputs pessimistically in the stability runs. The OTA and the
CMFB are drawn inside integ2 now, where LVS refuses estimated elements, so they carry none. Their share
(Miller and sense bottom plates at 2% and wiring, 170 fF an output, 20 fF on tp and tn, 10 fF on cmfb)
sits in integ1 and integ3 and in the stability fixture, until the extraction of the drawn core gives
the real figures.

**Stability fixture fell into a latched state.** After the OTA change the stability deck's operating
point failed at tt and ff_hot, and ngspice's transient fallback settled with every output at 0 V (or
0.59 V) and the input pair off. Each virtual ground had its 1 Gohm DC path to its own output, which
closes the common mode positively through the input pair, and the leakage of the frozen low-threshold
switches (a fraction of a nA) outweighs 1 Gohm. The virtual grounds now take vcm plus half their
output's differential level, and the deck sets nodesets on the outputs, virtual grounds and cmfb nodes.
The first nodesets named the fixtures' inner nodes as xii1t.vga instead of xi1t.vga, which ngspice
ignores without a word, so only the output hints acted. `make crossings` found the deck latched again
(outputs at 0.10 V) on ff devices at 1.62 V and -40 C. With the names mended the operating point
converges there at once. The crossings then found a second latch at ff, 1.62 V, 85 C (outputs at
0.20 V), where the off leakage of the frozen switches outweighs 1 Gohm. The deck's DC paths are now
10 Mohm, whose poles near 8 kHz lie two decades under the loops' crossovers (pm_diff at ff_hot 71.73
against 71.74 degrees, pm_cm 114.3 against 115.9). This departs from the 1 Gohm of the plan's
review finding 4 on purpose. The operating point converges at once at tt, ss_cold and the crossings,
and by true gmin stepping at ff_hot, and pm_diff at ff, 1.98 V,
-40 C is 78.0 degrees (it was 59.95 with the 12% bottom plates and the old OTA).

**Trim DAC weights at the corners.** Each binary weight was one device of 2^k fingers of 1 um. The
kit scales a device's corner threshold shift with its total width (by 0.965 + 0.245/w, with w in um,
so 1.21 at 1 um and 0.98 at 16 um), and the weights moved apart at ss and ff. The step ran from 124 to
160 nA at ss_cold and from 113 to 142 nA at ff_hot, and the worst step was 21% off the mean. Every bit
is now 2^k separate instances of the 1/16 unit sink, and the common-mode return's 4 Iu reference is
four unit instances as well. Without that last change the sinks and the return would have left 103 nA
at ss_cold and -90 nA at ff_hot on the last OTA's loads.

We kept one cascode a bit. At the old 1 um per unit of weight, the cascodes' own width-dependent shift
moved the sinks' Vds by 10 mV between bit 0 and bit 4 at ss_cold, and because the sinks sat only about
0.2 V above ground, near the edge of saturation, bit 4 came out 0.12% heavy. A cascode per unit brings
that to 0.015% but costs 26 more MOSFETs. The cascodes are now 4 um per unit of weight instead. That
dilutes the shift four times, and the wider cascode's lower Vgs lifts the sinks' Vds to 0.25 to 0.29 V,
so every weight is within 0.01% at tt, ss_cold and ff_hot. The worst step is now 0.022% off the mean
and the net current left on tp and tn is at most 1.8 nA (11.3 nA before), and two project rows
(trim_dnl and trim_cm) hold both. The absolute step still follows the corner (125 nA at ss_cold, 135 at
tt, 143 at ff_hot) because the reference diode is one device of 73 fingers. That is a gain error of
the whole DAC, which the production trim measures, not a weight error.

The cell grew from 71 to 100 MOSFETs, so the whole filter has 390 with the final OTA. On the 2 ms
passband deck at tt, with the OTA before its final version, ngspice took the same 144,000 iterations
and 7.5% more time (122 s against 131 s, with the matrix load at 83.8 s against 90.4 s, in one pair
of runs side by side). The separate instances have since become one multiplied instance a bit, with
the same weights at every corner (next note).

**A lean trim path.** The trim DAC's 100 MOSFETs and trim_buf's 20 cost a third of every
whole-filter transient, because ngspice pays about the same for each kit MOSFET whatever it does. In
0.4 ms of the passband deck at tt (one thread, three runs side by side) the circuit with the old path
took 25.1 s, with the first lean DAC (59 devices) 20.3 s and with no DAC at all 15.8 s, so 0.077 s a
device in both steps. The device count therefore went down in three steps, each time with every
trim_dac, trim_path and trim_path_ctrl row at the three corners.

1. Each bit, the reference of the common-mode return and each of its outputs is one instance of the
   unit with m = mult = 2^k. m carries the bits' current in one evaluation, and the kit divides its
   threshold mismatch by sqrt(l w mult), so the bit still draws the spread of its units, and its
   threshold shift at ss and ff follows the 1 um finger. The figures at the corners came out as
   before to the last digit (step 122.12 nA at tt). Over 100 mismatch samples at tt the mid-scale
   current spread by 22.1 nA sigma against 23.2 nA with separate units, full scale by 22.4 against
   24.0 nA and the net current on tp and tn by 40.2 against 39.8 nA (`signoff sim
   signoff/ladder.toml trim_dac --corner tt --samples 100`, schematic). trim_buf went and the DAC's
   own two inverters a bit drove the switches (59 devices). `make rate` gave 0.857 of the old CPU.
2. One inverter a bit, the register driving the tp switch, and the dummy's cascode straight to tn
   (48 devices): 0.832.
3. The tn switch became a low-threshold PMOS on the same code line as the NMOS to tp, so the path has
   no inverter at all (38 devices): 0.792. With the PMOS switches widened as the next note tells,
   0.796 beside four other decks and 0.800 with nothing else running (commit 7c3be7b), and the CI
   run of 7c3be7b took 6,668 CPU s against 9,383 to 10,257 s with the old path.

**PMOS steering switch at ss_cold.** With the PMOS switches at 1/0.5, psrr at code 0 fell from 69.6
to 54.9 dB at ss_cold, while every DC row of the DAC and the trim path still held. At code 0 every
bit passes through its PMOS, whose only gate drive is tn (0.86 V at ss_cold, against a low-threshold
PMOS threshold of about 0.75 V with its body at vdd), so the 1 uA top bit sat 0.11 V below tn at DC
and was lost whenever tn dipped while the last OTA transferred. The dips follow vdd, so the lost
charge came out as supply ripple. The trim_dac and trim_path benches hold tp and tn still, which is
why they passed. At 4/0.35 the switch passes the bit in triode through the dips, and psrr at code 0
reads 70.2 dB at ss_cold (`signoff sim signoff/ladder.toml psrr_code0 --corner ss_cold`, integ2
extracted).

**OTA replica diode density.** The OTA's comment said that the replica diode xcmx is 2/5 of a sink's
width, but it is 16 um against 38 um, so it runs at 5% less current per width than a sink. That is
the trim of `sizing/ota.py` (SINK_TRIM = 0.95), which offsets the drivers' lower Vsd against their
replicas and the sinks' higher Vds against the diode, and only the comments were wrong. Both
equal-density sizes were tried with integ2 redrawn and extracted (`signoff sim signoff/ladder.toml
common_mode --corner C` on trial netlists of 782473d). cm_error, the worst of the three integrators:

| Replica diode and sinks | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 and 38 um (kept) | 1.52 mV | 0.92 mV | 1.88 mV |
| 15.2 and 38 um | 3.89 mV | 2.80 mV | 4.86 mV |
| 16 and 40 um | 3.83 mV | 2.74 mV | 4.81 mV |

Equal density moves every output about 3 mV down and leaves 0.15 mV of the 5 mV row at ff_hot, and
the 15.2 um diode also cuts the drivers' current by 5% (55.8 against 58.2 uA at tt). The sizes stay,
so integ2 was not redrawn, and the comments now give the real ratio and its reason. The common-mode
bench gave the same three figures after the comment change, and the integ2 configuration passed
again.

## Benches and measurements

**Transient CPU rate.** The first whole-filter transient took 290 s per simulated millisecond at a
50 ns maximum step, against a budget of 60 s. Device evaluation takes about 80% of the time (about
300 MOSFETs with body networks, at 4.4 Newton iterations per time point). A 500 ns maximum step and
reltol = 2e-3 cut the time points from 35 to 14 per microsecond. Against reltol = 1e-3 the 1 kHz gain
moved by under 0.001 dB and psrr by under 0.7 dB, while THD rose from -92 to -86 dB, which is the
numerical floor and not the circuit.

**Trim on ff devices at -40 C.** The hold transient at -40 C on ff devices takes about 800 s against
90 s at 85 C, and the four ff_hot trim samples set the length of the CI run. In 0.12 ms of that deck
ngspice (with signoff's settings) took 4255 time points (820 rejected) at 15.0 Newton iterations each,
against 1652 points at 4.7 at 85 C. The extra points follow each phase-generator gate edge and its
charge injection in the first 250 ns after a clock edge. itl4 = 40 and xmu = 0.5 left the counts
unchanged and rshunt = 1e12 moved them by under 3% (earlier, gear, gmin, abstol and vntol did not help
either). The cause and the shorter hold runs are in the next two notes.

**Six digits in the control language.** ngspice substitutes `$&name` with six significant digits, so
a measure time computed in a loop and passed as `at=$&instant` moved by up to 0.5 ns and changed the
common-mode samples in the fourth digit. The decks now pass the vector itself (`at=instant`).

**Wall-clock limits in the command benches.** The trim and noise commands and the table sweeps gave
ngspice a time-out in seconds, which a slower machine could hit on the ff, -40 C trim hold (800 s
here). The time-outs are gone, so no result depends on the machine's speed; signoff's own time-out
still ends a hung bench.

**Resampled waveforms hid an aborted run.** ngspice's `linearize` filled the record to the stop time
after a transient had aborted, and the post script measured a gain from it. The decks now write the
raw time points and the tone extraction integrates the piecewise-linear record, which fails when the
window lies beyond the end of the record.

**Trim bench bits stuck high.** The bit sources were written as `v = {vdd+dv} * (...)`, which ngspice
evaluated once to a constant, so every code read the same. The sources now scale with `v(vdd)`.

**Stability probe.** A first Tian probe injected current on the wrong side of the probe source and gave
6 dB of loop gain for a 60 dB test loop. Current must be injected at the probe source's + node, on the
amplifier-output side; the formula was checked on a toy loop before use.

**Trim path supply reading.** The first reading of 27 to 29 uV at tt included the CMFB still settling
from the starting operating point, which shifted code 0 by about 50 uV. A lead-in of 16 clock periods
before the first code fixed it, and the figure now agrees with a DC check within 1 uV.

**Noise fixture.** ngspice stops `.noise` when the input source has no AC value, and a rewrite of the
integrator's `.ends` line swallowed the next line once, leaving the fixture at 0.37 V. The noise
command now checks that every fixture settles within 0.1 V of vcm before it uses the spectrum.

**Power deck.** `{vdd}` is not expanded inside a `.control` block, so the power figure was never
computed. The deck now averages v(vdd) times the supply current.

**THD of a missing tone.** A DFT leaves about 1e-17 where there is no fundamental, so a test of
"fundamental at most 0" never fired. The guard is now relative to the signal's peak. The flicker-corner
helper returned 0 when the sweep showed no 1/f region; it now raises.

**Decks outside signoff.** A copy of the trim_dac deck run with plain ngspice gave weights of 2, 3.2
and 10 units for bits 1 to 3. Without signoff's start-up file (`set ngbehavior=hsa`) the kit's scale
option is not applied and w=1 means 1 m. Scratch runs must use the same start-up file.

**Set-up on another interpreter.** Set-up installed numpy and pytest as Debian packages, which serve
only /usr/bin/python3. Where another `python3` comes first on PATH (a pyenv interpreter with numpy and
without pytest), the check after the install still failed and CI stopped after 2 s. Set-up now makes
`.venv` over whichever `python3` comes first, with its system packages, and pip adds what is missing;
the Makefile puts `.venv/bin` first on PATH. Both interpreters were run through `make setup` and
pytest on a clean clone.

**Newton failures in cold ff gates.** We traced the extra iterations of the ff, -40 C hold to single
gates of the phase generator. With ideal phase sources in its place, 0.04 ms of the hold deck took
3.2 CPU s at -40 C against 22 s with phase_gen, and 3.1 s at 85 C. A lone unloaded inverter of the
generator's wn = 1, wp = 2.5 size with a 20 ns input edge shows the same thing: 1931 iterations for
267 points in 40 us at ff, -40 C, against 612 for 219 at ff and 85 C, at tt or ss and -40 C, or at ff
and -20 C. It needs an nfet_01v8 of 1 um or wider (0.42 and 0.6 um are clean) whose mismatch draw
lowers its threshold (no mismatch, or seeds 4 and 5, is clean), so the device sits at the strong end
of the kit's range. In a copy of the model bin, u0 times 1.2 brings it to 27 C, while ute = 0 (no cold
mobility rise) or delta = 0.05 instead of 0.01 (the smoothing of Vdseff) removes it. We take it to be
the Vdseff smoothing of a strongly on device as its vds settles near zero after an edge, but did not
confirm that in the model code. Newton does not converge there, ngspice iterates to its floor of 100
(NIiter raises any itl4 below 100, so itl4 has no effect) and then cuts the step by 8.

No solver setting removed it. On the phase generator alone (40 us, 16,389 iterations at the signoff
settings) every one of these stayed within 20%: gear, xmu 0.2 to 0.4, reltol 1e-3, abstol 1e-14 to
1e-6, vntol 1e-7 to 1e-3, chgtol 1e-12 and 1e-16, gmin 1e-15 to 1e-9, trtol 1 and 20, itl4, a maximum
step from 20 to 200 ns, KLU, oldlimit, noopiter and bypass. The clock source's own edge is not
involved either (an ideal 2 ns pulse gives the same count). A 3 fF load on the lone inverter's output
clears it, but 1 to 5 fF on the generator's 22 tap nodes did not, and the kit's model is not ours to
change, so the cost per simulated millisecond stays and the saving comes from the length of the hold
runs.

**Shorter trim holds.** A supply step moves the offset only through the supply rejection. In sample 1
at ff_hot the 0.36 V step moved it by 0.051 mV at -40 C and 0.001 mV at 85 C, and at 68.6 dB, the
worst rejection that CI measures at 1 kHz (a code end at tt), it would be 0.13 mV. The hold runs now
stop 0.15 ms after the step and average the last 4 clock periods there, where the slowest pole pair
(129 us, Q = 1.65) leaves under 60% of that move (52% measured at -40 C), so the error stays under
0.08 mV, 1.6% of the 5 mV row. The release and the code step keep their 0.8 ms each because they move the output by up
to 10 and 23 mV. A sample now simulates 1.6 + 2 x 0.95 = 3.5 ms instead of 4.8 ms. Each run below is
one mismatch sample (seed 1) of the trim command, timed with bash's `time`, one at a time:

| Sample | Version | CPU s | Untrimmed mV | Code | Offsets at -40 C (1.62, 1.98 V), 85 C (1.62, 1.98 V), mV | Trimmed mV |
|---|---|---|---|---|---|---|
| ff_hot 1 | 1.6 ms holds | 911.6 | 0.3736 | 16 | 0.403, 0.454, 0.423, 0.421 | 0.4541 |
| ff_hot 1 | 0.95 ms holds | 527.1 | 0.3736 | 16 | 0.403, 0.481, 0.423, 0.422 | 0.4807 |
| tt 1 | 1.6 ms holds | 364.1 | 0.5899 | 16 | 0.689, 0.645, 0.658, 0.625 | 0.6885 |
| tt 1 | 0.95 ms holds | 211.9 | 0.5899 | 16 | 0.689, 0.641, 0.658, 0.629 | 0.6885 |
| ss_cold 1 | 1.6 ms holds | 259.5 | 0.6800 | 16 | 0.881, 0.788, 0.761, 0.810 | 0.8812 |
| ss_cold 1 | 0.95 ms holds | 180.7 | 0.6800 | 16 | 0.881, 0.751, 0.761, 0.793 | 0.8812 |

Over CI's four samples at each corner that is about 4 x (385 + 152 + 79) = 2,460 CPU s less, if the
other seeds save what seed 1 does.

**Trapezoidal ringing in the holds.** In the passband record at tt the output alternated by about
0.3 mV from one 0.5 us time point to the next through every hold. It is the trapezoidal rule ringing on
stiff nodes at the Nyquist rate of the step grid, not a circuit mode. In 0.1 ms of the passband deck
the rms about a quadratic fit of each hold (median over the holds) was 15 uV at the 500 ns maximum
step, 2.8 uV at 50 ns and 1.6 uV at 20 ns, for 8.2, 11.9 and 18.2 CPU s. Every cure we tried costs
accuracy or time, so the fixture keeps the plain trapezoidal rule:

| Fixture option | Ringing (0.1 ms) | Untrimmed offset, tt sample 1, first 0.8 ms of the choose run | CPU s of that run |
|---|---|---|---|
| none (trapezoidal) | 15 uV | 0.590 mV | 43.0 |
| xmu = 0.48 | not run | 0.624 mV | 40.7 |
| xmu = 0.45 | 1.1 uV | 0.651 mV | 39.9 |
| xmu = 0.4 | 0.1 uV | 0.701 mV | 40.1 |
| method = gear | 0.4 uV | 0.731 mV | 79.2 |
| trtol = 3 | 1.2 uV | 0.584 mV | 77.5 |
| trtol = 1 | 0.7 uV | 0.590 mV | 145.3 |
| reference, 50 ns and 20 ns maximum step | 2.8 and 1.6 uV | 0.547 and 0.545 mV | 72.2 and 121.7 |

The damped methods shift the offset three to four times further from the reference than the ringing
does, and the cures that keep it cost 1.8 times the CPU. The whole-filter figures at tt with xmu = 0.4,
against the plain rule (`signoff sim signoff/ladder.toml BENCH --corner tt`, one at a time):

| Figure at tt | Trapezoidal | xmu = 0.4 |
|---|---|---|
| gain_1k_db | -0.0027 | -0.0029 |
| thd_1k_db | -90.06 | -88.7 |
| atten_12k_db | 30.989 | 30.991 |
| psrr_1k_db, samples 1 to 4 | 86.75, 96.93, 101.70, 87.53 | 83.13, 95.48, 106.00, 89.73 |
| CPU s of passband, stopband and psrr | 116.9, 114.6, 389.1 | 102.1, 101.3, 349.8 |

Above about 85 dB the psrr figure is numerical: at a 50 ns maximum step sample 1 gives 97.6 dB
(trapezoidal) and 94.5 dB (xmu = 0.4), and sample 4 gives 88.0 dB with either, so the 500 ns figures
err low and the true worst at tt is near 88 dB. The verdicts against 50 dB do not move. Those runs
were of an earlier circuit at trtol 7; the ringing at trtol 14 and the reference runs at 1 are under
"Transient tolerance".

**Held samples read the simulator.** The output is a sample-and-hold waveform, so the swing
sweep reads THD on the value just before each rising clock edge. integ3 transfers in phase 1, which
starts about 94 ns after that edge, and phase 2 (the termination sampling) has recovered to within
0.07 mV rms at 1 Vpp and 0.47 mV rms at 3 Vpp by then. At the fixtures' trtol of 14 the trapezoidal
rule makes the held output alternate from one time point to the next, by about 6 mV differential at
1 Vpp and 15 mV at 3 Vpp, and which point falls last before an edge changes from period to period. A
single point before the edge read -45.8 dB at 1 Vpp, and one 200 ns before it read -57.7 dB at 3 Vpp
at tt, which is where an earlier -57.6 dB at 3 Vpp came from. Each held sample is now the mean of the
last two time points at or before the edge, which cancels the alternation: -79.5 and -72.8 dB, within
3 dB of the whole record. Before the falling edge instead it reads -77.0 and -74.1 dB.

**Lock check after the lock grew.** signoff/integ2.toml failed its lock check once the shared lock
held signoff/cheb5.limits.toml and the project did not. The lock is copied whole, so the file came in
with the same rsync as the others, and the integ2 sign-off passed.

## Layout

**Magic counts a MIM capacitor twice.** One 22.21 um unit drawn as the kit's generator draws it, with
metal4 over the whole capm, was extracted by itself with `signoff extract`. Beside the
cap_mim_m3_1 device (986 fF) the netlist held a 42.4 fF wire capacitor between the two plates: Magic
takes metal4 over metal3 as an overlap and does not see the capm between them. That is 4.3% of every
unit, and 250 fF of "summing node to own output" for CI2. The top plates are therefore reached only
through small metal4 pads at the edge of the capm (one via3 under a 0.5 um pad, or a 1.2 um pad where
a via4 lands), and the same unit then carries 0.5 fF between its plates.

**Via4 on a capm contact.** The two units that jump over the other summing node on metal5 first had
their via4 stacked on the via3 of the top-plate pad. Magic dropped that contact, so LVS found both
quads of one side on a net of their own. The via3 now sit 1.2 um further in, under the same metal4 pad.

**Reset switch across CI2.** The first transmission gate ran its a and b terminals on metal2 the
whole height of the gate, 0.18 to 0.38 um apart, with metal1 over every source and drain. Alone, the
reset size measured 3.1 fF between its terminals, which lands on sp to v2p one for one. Each terminal
now leaves on its own side, and each strip carries metal1 on one half only, so the two face each
other on li alone: 1.0 fF.

**Own less opposite output.** The first array routed each summing node down the centre channel on
the side of its own units and twisted the pair at the middle. The array alone gave 7.0 fF of sp to
v2p against 0.03 fF to v2n. Without the twist each summing node passes one unit of each output, the
lower quads jump the other line on metal5, and the array gives 3.4 and 0.4 fF. With the reset switch
above, the whole core reads 4.28 fF against the 6 fF budget.

**Differences between the sides.** The coupling bench first read 3.5 fF between tp and tn. The input
pair was one ABBA row with tp on both ends, the n-side switches were the p-side ones moved rather than
mirrored, and the CMFB's two lines each left the OTA on one side. The pair is now two islands
(tp A tail B tn and its mirror) between dummies, every n-side switch is drawn mirrored, the OTA's buses
put tp and tn either side of the tail, and cmfb and vbcm leave on both sides. The worst difference is
now 0.91 fF.

**Shorts that only LVS saw.** Three shorts passed both DRC decks: a vdd via stack on a PMOS gate drop
(p2_b), the output trunk's tongue touching a CMFB line below the Miller capacitor (cmfb to v2n), and
the bottom bank's n-half feeds drawn with the p-half's sign (v1p to v1n). Each was moved clear, and
`signoff extract signoff/integ2.toml integ2` is run after every layout change.

**Finger widths.** The final OTA keeps every ratio in one width bin of the kit (7 um or more). The
layout splits devices only into fingers of 7 um or more, so the extracted devices stay in the bins of
the schematic: the pair as 2 x 12 um a side, the tail as 2 x 9.335 um, the sinks as 4 x 9.5 um, the
drivers as 5 x 10 um. The 12 um loads and the pg diode cannot be split that way, so they are single
fingers mirrored about the axis with a dummy on each side, not a common centroid.

**Phase line beside the CMFB's lines.** The first drawn core passed all its own rows, but in the
whole filter integ2's output common mode sat 69 mV above vcm at tt (integrators 1 and 3: 2.8 mV).
cmfb and vbcm came down the side columns 2 um from p2e_b and ran 1 um from it across the top, which
gave 15.8 fF and 11.1 fF. The switched-capacitor CMFB node holds only charge, so the charge that a
phase line pumps into it each period shifts its level until the refresh removes as much again.
Removing the two capacitors from the extracted netlist brought the error back to 2.7 mV. Each fF
moved the common mode by about 3.4 mV on cmfb and 1.2 mV on vbcm. The two lines now come down
inside vcm, the top buses are reordered so that rst_b, which holds still while the filter runs, lies
beside them, and a project row (coupling_cmfb) bounds their coupling to any switching phase line at
0.5 fF. The drawn core now gives 0.31 fF (cmfb to p1) and 0.45 fF (vbcm to p1e_b).

**Gate contacts short of npc.** The kit's older KLayout deck (sky130A.lydrc) with its front-end rules
switched on found 262 of integ2's 266 poly licons under licon.15, which asks npc to reach 0.1 um
past every licon on poly. The transistor function started the npc at the end of the poly neck, and
the licon row sits 0.075 um beyond it, so every gate contact was 0.025 um short on the gate's side.
The deck of the drc check (sky130A_mr.drc) has no licon.15, and Magic's full rules and LVS passed the
layout too. The npc now starts 0.1 um short of the licons, 0.275 um from the diffusion, well clear
of the 0.09 um that npc.4 asks from a gate. The extracted netlist is the same line for line.
`invox/layout_rules.py` measures licon.15 on the built GDS (0.100 um at the smallest, 266 licons),
pytest runs it on `build/gds/integ2.gds`, and the planted fault
`tests/faults/integ2_npc_short.patch`, the old npc, must fail it in integ2's sign-off run.


**Transient tolerance.** The whole-filter transients ran at 73 to 80 CPU s per simulated ms. The
truncation-error tolerance trtol was raised from ngspice's 7 to 14 in the shared fixture. At tt, one
run of each against the other with the same seeds gave: 1 kHz gain -0.0028 and -0.0071 dB, THD -85.2
and -81.9 dB, 12 kHz attenuation 30.986 and 30.990 dB, supply rejection of two mismatch samples 71.98
and 73.27 dB against 72.32 and 72.58 dB, untrimmed offsets 0.462 and 1.025 mV against 0.475 and 1.026
mV, trimmed 0.452 and 0.828 mV against 0.453 and 0.824 mV. The passband transient took 114 s in place
of 153 s and a trim sample about 30% less. On ff devices at -40 C (the trim bench's cold holds) it
saved nothing: each clock edge takes about 80 steps down to 17 ps and 14 Newton iterations a step,
with or without it. abstol, vntol, gmin, chgtol, itl4, bypass and gear changed that by under 10%. A
run with the trim DAC taken out took the same iterations at 65% of the time, so the DAC's 100
devices cost about a third of every whole-filter transient. Its units stay repeated devices, because
one device of 2^k fingers spreads the weights by up to 20% at ss and ff. Once ladder_ctrl came into the decks
through d_cosim, ngspice printed "Override trtol to 7 for xspice 'A' devices": with an XSPICE device
in the deck it takes xtrtol in place of trtol, and the cosimulated logic sets xtrtol to 7 (its default
of 1 tripled the CPU time). The saving therefore held only in the start-up and power benches, which
run the logic as transistors, and CI took 12,704 CPU s against its cap of 10,000.

xtrtol is now 14 as well. Against 7, with the same seeds and the phase generator as it was then
(`signoff sim`, 8 runs at once on 8 cores):

| Run | xtrtol 7 | xtrtol 14 |
|---|---|---|
| passband and stopband at tt, CPU s | 189, 180 | 129, 133 |
| gain_1k, atten_12k, thd_1k at tt | -0.0027 dB, 30.987 dB, -87.2 dB | -0.0071 dB, 30.992 dB, -81.0 dB |
| psrr_code0 at tt | 67.04 dB | 68.22 dB |
| trim, ff_hot sample 1, CPU s of the choose run, cold hold, hot hold | 158, 641, 89 | 110, 675, 63 |
| trim, ff_hot samples 1 and 2, offsets at -40 C, 1.62 and 1.98 V | +0.427, +0.280; -0.388, -0.494 mV | +0.483, +0.349; -0.416, -0.519 mV |
| trim, ff_hot samples 1 and 2, trimmed worst | 0.919, 0.539 mV | 0.917, 0.540 mV |

At 14 the trapezoidal rule rings by about 1 mV from one time point to the next through every hold
(rms about a quadratic fit of each half period from 1.0 to 1.1 ms of the passband record, median
over the half periods: 0.68 mV at tt and 0.49 mV at ff_hot, against 38 uV at xtrtol 7 and 7 uV at 1).
The figures that look for small signals moved the most, so after the CI run of a89c453 we ran them
against the trapezoidal rule at xtrtol 1 as the reference, and tried two damped methods:

| Figure | xtrtol 1 | 3 | 7 | 14 (CI) | 14, xmu 0.45 | 14, gear | 1, xmu 0.45 |
|---|---|---|---|---|---|---|---|
| psrr_code0, ff_hot (dB) | 65.52 | | 64.37 | 63.15 | 65.93 | 66.85 | |
| psrr_code31, ff_hot (dB) | 71.63 | 74.04 | 78.81 | 72.86 | 82.40 | 81.40 | 80.52 |
| psrr_code31, tt (dB) | 71.12 | | | 76.04 | | | |
| thd_1k, tt (dB) | -79.7 | | | -77.5 | | | |
| gain_1k, tt (dB) | -0.010 | | | -0.007 | | | |
| CPU s of psrr_code31 at ff_hot | 562 | 373 | 149 | 118 | 116 | 193 | 630 |

The trapezoidal rule approaches the reference as the tolerance shrinks, but not smoothly, so a
figure near 70 dB carries a few dB of numerical scatter at any tolerance we can afford. The damped
methods clean the waveforms and agree with each other, yet read supply rejection at code 31 about
9 dB better than the reference even at xtrtol 1, so they are biased and were not taken. xtrtol 14
stays: against the reference it reads THD 2 dB worse, supply rejection at code 0 2.4 dB worse and
at code 31 1.2 dB better at ff_hot and 4.9 dB better at tt, all 20 dB or more inside the rows. The
trim offsets of xmu 0.45 and of xtrtol 7 agreed with xtrtol 14 within 0.005 mV at tt.

Two more settings were tried after the CI run of a89c453, whose repeat at 40abf48 (comments and
documents only) took 10,206 CPU s against 9,383. Device bypass (bypass = 1) took 28% off 0.4 ms of
the passband at tt, but read psrr_code31 at ff_hot as 55.8 dB against the reference's 71.6 dB and
moved the trim offsets at tt by 0.1 to 0.3 mV, so it was not kept. In the start-up deck the
trapezoidal rule at trtol 14 with xmu 0.45 and the clock-edge breakpoints kept the flops' edges
right in the first 0.16 ms at tt, ss_cold and ff_hot, at 47, 51 and 57 CPU s, against 64 and 65 s
at tt and ff_hot with gear at 7, and it was taken (Control logic, "Kit flops on the analog time
grid"). The CI run of 2a1d3ba with it took 10,257 CPU s: start-up and power 644 s less than at
a89c453, but every other bench about 15% more, so the CPU seconds of a CI run on this machine spread
by about a fifth for the same simulations.

KLU in place of ngspice's default sparse solver took a quarter off the cold holds with the offsets
within 0.01 mV, and nothing at tt. In the power deck, which runs ladder_ctrl as kit transistors, it
took 94 CPU s for the first 50 us against 16 s, with twelve times the Newton iterations, so it was
not kept.

**Longer NMOS in the phase generator's drivers.** The Newton failures in cold ff gates (above) come
from the 1 and 4 um nfet_01v8 at 0.15 um. In copies of the first 0.2 ms of an ff_hot, -40 C trim hold
(sample 1) with the generator's NMOS lengthened:

| Phase generator NMOS | CPU s | Newton iterations |
|---|---|---|
| as before, 0.15 um | 105 | 110,001 |
| every 0.15 um NMOS at 0.18 um | 19 | 12,618 |
| the 1 and 4 um NMOS of the drivers and the clock buffer at 0.18 um | 20 | 11,730 |
| the 4 um NMOS of the output drivers alone at 0.18 um | 51 | 59,199 |

The drivers and the clock buffer (pg_drv) now have 0.18 um NMOS. The phase rows moved by under
0.4 ns (shortest gap 19.75 to 20.12 ns at ff_hot, slowest edge 1.074 to 1.083 ns at ss_cold), the
offset at the end of that 0.2 ms by 0.02 mV, and an ff_hot trim sample took 236 CPU s in place of
about 900.

**The cosimulated logic can't be rerun after a reset.** The supply-rejection bench at the trim code
ends ran two transients in one ngspice, with alterparam and reset between them. After the reset the
d_cosim instance printed "This VVP simulation has already run and can not be reused" and ran with no
inputs or outputs, so the second transient had no reset and no trim code, and at ff_hot it ran for
over 20 minutes. Each code now has its own deck (psrr_code0 and psrr_code31), one transient each.

## Model

**A missing integrating unit is too weak a fault.** From the charge equations, CI1 or CI3 at 6.38 Cu
(one unit short) gives 0.145 or 0.236 dB of ripple, under the 0.3 dB limit, so it could not be the
planted model fault. The fault sizes integ1's Cz for 0.119 Cu instead of 0.119 CI1, which gives 0.66
dB of ripple in the model at every corner.

**Cz memory during reset.** The first model stored the far end of each zero-forming capacitor as the
solved target at each edge, even while reset held the outputs, so the first period after release
started from a wrong charge. Each integrator now reads the far end's present voltage, and in reset
the solved value is the other output's reset level.

**Stale compiled model.** The model command first reused any compiled model already in its folder,
so a reused folder ran older sources. It now compiles once per process per folder and deletes the
old file first.

**Icarus 13 limits.** It refuses unpacked string array parameters and has no `string.getc`, so the
parameter names are a function with a case statement and `substr`.

**Feedback factor counted the OTA gate twice.** The first beta added the OTA's input capacitance to a
total that already held it. The settling residue is under 1e-15 either way, and it was mended before
any figure was taken.

## Control logic

**Hold cells outnumber the logic.** The inputs are checked against a change right at the clock edge,
with 0.1 ns of uncertainty and 0.1 ns of margin, so the flow's repair added 8 hold buffers and sized
the 12 port buffers as delay buffers: 42 cells for 18 of logic, with 0.187 ns of hold slack at the
fast corner.

**The flow reports slack only as the worst over both corners.** Its metrics give no figure for each
corner, so `flow/slack.tcl` runs in the final report's session and writes the worst slack of each.

**The first reset test could not see an unreset trim register.** trim_in started at 0, so such a
register took a known value at the first edge, before any reset. trim_in now starts unknown, as the
DSP's pins are before its own reset.

**Kit flops on the analog time grid.** In the start-up deck the transistor ladder_ctrl released the
integrators 13.44 periods after rst_n at tt, with the trapezoidal rule at the fixture's trtol 14 and
breakpoints after each clock edge. The saved flop outputs of the first 0.16 ms showed why: the
synchroniser's first flop fell from 1 to 0 on a rising edge with its input high, which cleared the
counter. We ran the same 0.16 ms with other integration settings and read the edges of the
synchroniser, the counter and int_rst:

| Setting | tt | ff_hot | CPU s at tt |
|---|---|---|---|
| trapezoidal, trtol 14, breakpoints | release at 13.44 periods | not run | 33 |
| trapezoidal, trtol 7, breakpoints | counter skips, int_rst falls and rises again | not run | 42 |
| trapezoidal, trtol 1, breakpoints | 9.44 | 9.44 | 95 |
| gear, trtol 14, breakpoints | both synchroniser flops take rst_n on one edge, 8.44 | not run | 43 |
| gear, trtol 7, breakpoints | 9.44 | 9.44 | 64 |
| gear, trtol 7, no breakpoints | 9.44 | counter's first flop toggles on both edges, no release | 57 |
| trapezoidal, trtol 14, xmu 0.45, breakpoints | 9.44 | 9.44 (and at ss_cold) | 47 |

The trapezoidal rule at trtol 1 is the reference. The transistor-logic fixture first ran gear at
trtol 7 with the breakpoints: a release of 9.44 periods at every corner, but about 450 CPU s a
start-up run against 166 to 208 s before, and 1,640 s for the three in CI. It now runs the
trapezoidal rule at the fixture's trtol 14, damped by xmu 0.45, with the breakpoints. The whole
start-up bench gave a release of 9.44 periods at tt, ss_cold and ff_hot at 282 to 307 CPU s a
corner, start-up times of 68.08, 44.64 and 21.2 us (52.45, 44.64 and 21.2 with gear), and the power
bench 0.36895 mW at tt against 0.36888 mW. The damping that reads small supply-rejection figures
too high in the analog decks (above) does not touch these figures.

**`edge` is a SystemVerilog keyword.** A variable of that name gives only a bare syntax error in
Icarus.

## Fifth-order variant

**The settling residual counted the pole pair once.** The third-round review put the slowest mode's
residual at 1.55 ms under 0.1%, from exp(-t/tau) of one pole. A step excites the conjugate pair, and
its envelope (`charge5.mode_envelope`, the pair's residues summed) is twice that: 1.99% at 0.8 ms,
0.134% at 1.55 ms and under 0.1% only from 1.631 ms. The variant's windows and code steps therefore
open 212 clock periods (1.656 ms) after the release or step before them, not 1.55 ms. The test on the
charge equations holds 0.1% at 1.656 ms and records the 0.134% at 1.55 ms.

**Phase edges read the time step.** The first phase_gen deck of the variant ran through the whole-filter
fixture with a 5 ns step limit and read 4.2 ns for the slowest 10 to 90% edge at tt. The same edge
reads 1.5 ns with a 1 ns limit and 0.57 ns with 0.25 ns (second period, tt, 99 and 357 CPU s), while
the gaps stay within 0.3 ns, so the reading is set by the step and overstates the edge, which is
safe against a 5 ns limit. Those runs also set reltol 1e-3 and trtol 7 in the control block, which
did nothing for trtol, because ngspice takes xtrtol (14 here) for a deck with XSPICE devices. The
deck now keeps the fixture's tolerances with a 1 ns limit, reads the first clock period only, which
halves its CPU time, and shares its measurement with the block bench (`benches/phase_gen_measure.spice`).

**Stopband tone in the passband record.** One ladder5 transient costs about 83 CPU s per simulated
millisecond at tt (the first timed run, 228 s for 2.73 ms with nothing else running), against 49 for
ladder3, because it carries about 460 MOSFETs. A separate 8 kHz deck at three corners would have
cost about 640 s of the variant's 2,500. The passband deck now drives 8 kHz at 0.8 Vpp beside 1 kHz
at 1 Vpp, and both tones finish whole periods in the same 128-period window, so each is read from its
own bin. THD is left out of this record because the eighth harmonic of 1 kHz falls on 8 kHz.

**Power on the flops' time grid.** The first power deck ran ladder5 with ladder_ctrl as kit
transistors for the whole 1.84 ms that the variant's window needs, and took 725 CPU s at tt (0.592
mW), because the flops' breakpoints and damping (design notes, "Kit flops on the analog time grid")
held some 790 MOSFETs to their grid. The power bench now runs ladder5 with the logic cosimulated
(0.59208 mW) and the logic alone on its transistors with the same pins and window (0.000049 mW), and
adds them: 0.59213 mW against 0.59195 mW from the single deck, in 277 CPU s.

**Trim hold windows.** The first trim of the variant read each hold run 64 periods after its supply
step, where the charge equations leave under 10% of a step. That first run (4 samples at ff_hot,
2,946 CPU s) gave a worst trimmed offset of 0.818 mV, and the supply step moved the offsets by 0.005
to 0.016 mV. The hold windows now open 212 periods after the supply step too, as every other window
of the variant does, at 10.7 ms simulated a sample instead of 8.2.

**Three sign-off runs on eight cores.** With the variant's configuration beside ladder and integ2,
each `signoff run` at its default of every core put 24 simulations on 8 cores, and the CI run of
582303f took 12,344 CPU s against the 10,000 of the budget, where ladder and integ2 alone had taken
6,668 to 7,261 s. `scripts/signoff_all.sh` now gives each run a share (ladder 5, cheb5 2, integ2 1
of every 8 cores) and prints each one's CPU from its own subshell. The CI runs of 834aa32 and
fcb2fd7 took 9,930 and 9,552 CPU s (ladder 8,163 and 7,848, cheb5 1,643 and 1,560). Their wall time
grew to 2,001 and 1,927 s, because the ladder's run on 5 cores is the last to finish.

**A slower machine.** The ladder's share is now 6 of every 8 cores (26c3336), since on 5 it ran the
last 16 of its 29 minutes alone with 3 cores idle. The CI run of 26c3336 on a clean clone was green
with every figure of the variant as at fcb2fd7, but took 21,474 CPU s (ladder 17,700, cheb5 3,499,
integ2 275) and 3,619 s of wall time: each bench took 1.9 to 2.7 times its seconds at fcb2fd7
(cheb5's passband 1,569 s against 712, the ladder's trim 6,715 s against 2,490 at 7c3be7b). Cause:
the machine. `make rate BASE=7c3be7b` in that clone, with nothing else running, gave 85 CPU s per
simulated ms for 7c3be7b, whose 49 s were read alone on the machine of the earlier runs, and 92 s for
26c3336 side by side (1.079 of 7c3be7b; the control block and the phase generator's edge breakpoints
came in after it). Under the load of eight simulations the slowdown is larger again (2.25 in the
ladder's total against 1.73 alone). The CI run of c49ab74 on the same machine took 20,765 CPU s (ladder 17,506,
cheb5 3,039, integ2 220) and 3,662 s. Not fixed: the CPU budget and the wall-time aim are missed on
this machine and stand in `signoff/pending` with both machines' figures; no row, corner or sample
was moved out of CI for it. Whether the ladder's sixth core shortened the wall time was not measured
apart from the machine's change; from the CPU, its run on 6 cores needs about 2,950 s where 5 would
need about 3,540.

**A missing phase edge that the phase-lead rows passed.** Read again at review, the shared phase_gen
measurement let a failed edge measure reach only some rows: a failed gap counted as -1 s, which
fails the smallest gap but not the largest, and the phase-lead vectors started as ngspice's vector(4),
0 to 3 s, so a failed difference left a value that the smallest lead passed over. With one line
held (tests/cases/phase_gen_edges.csv, case a without p2_b) the largest gap read 62 ns and the rise
lead 0 ns, both within their rows. Each edge time now starts at -1 s, a failed measure leaves it
there, and any missing edge puts all five figures past their bounds (tests/test_phase_gen_measure.py:
two known-answer cases with each worst in both windows, a held line, a missing line and a missing
supply). The ladder's phase_gen deck at tt read the same five figures before and after.
