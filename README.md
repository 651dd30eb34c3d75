# invox-ladder

invox-ladder is a hard macro for the voice-band transmit path of a telephony codec: a fully differential
third-order elliptic switched-capacitor lowpass on SKY130, clocked at 128 kHz. It passes 0 to 3.4 kHz
at 0 dB and has its transmission zero near 8.8 kHz. The filter is a leapfrog simulation of a doubly
terminated LC ladder ("Design Techniques for MOS Switched Capacitor Ladder Filters", Jacobs, Allstot,
Brodersen and Gray, Section VI), so it keeps the low sensitivity of the passive prototype. The macro
shares its 1.8 V rail with the codec's DSP, which makes supply rejection its main concern. A 5-bit
output-offset trim and the production procedure that sets it are part of the macro. It runs from 1.62
to 1.98 V and from -40 to 85 C. A second product on the same cells, the fifth-order Chebyshev lowpass
of the same paper, is described under "The fifth-order variant" below.

## Block diagram

```
             2.0234 Cu          Cu                  Cu
 inp,inn ----||----> integ1 ----||----> integ2 ----||----> integ3 ----> outp,outn (2 pF per side)
                     (V1)  <---||----    (V2)  <---||----   (V3)
                                Cu                  Cu
   V1 --Cu--> integ1 (termination, delay-free)      V3 --Cu--> integ3 (termination, delayed)
   V3 --Cz--> integ1 and V1 --Cz--> integ3 (unswitched, 0.119 CI: the transmission zero)

 clk ------> phase_gen --> p1e p1 p2e p2 and complements, to every integrator and CMFB
 iref -----> bias -------> OTA currents, trim DAC current
 trim[4:0] -> trim_dac --> differential current into the first stage of integ3's OTA
 rst_n, clk -> ladder_ctrl -> int_rst (shorts every integrating capacitor) and the registered trim code
```

Integrators 1 and 3 transfer charge on phase 1 and integrator 2 on phase 2. Each integrator is a
fully differential two-stage Miller OTA with a switched-capacitor CMFB, parasitic-insensitive branches
with low-threshold transmission gates, bottom-plate sampling on the early phases, and MIM capacitors in
units of Cu = 1 pF. Signs are set by crossing the differential wires. Each OTA's own replica diode,
which sums the replica currents of its second-stage drivers, is the reference vbcm of its CMFB, so the
output common mode stays at vcm at every corner. integ2 is drawn (`doc/layout.md`), and every
whole-filter bench simulates its extraction.

## Results

The figures below come from the clean-clone CI run of commit f993a0d on 2026-12-26 (`.ci/run` with an
empty HOME, reports in `build/signoff/ladder/` and `build/signoff/integ2/`). The run of 0aa5aa7, the
same circuits and benches, read every one of them to its digits. ladder_ctrl runs as its
synthesised netlist cosimulated in Icarus in the whole-filter transients, and as the kit's transistor
cells in the start-up and power benches. The datasheet (`doc/datasheet.md`) gives the main figures
with their curves. In every whole-filter row (the passband record, supply rejection, start-up, common
mode, trim and the first noise row) integ2 is its extraction from the drawn layout and every other cell
is its schematic, which the table marks "extracted core". The block rows (OTA, stability, switches,
phase generator, trim DAC and trim path) simulate schematics alone. signoff prints "met on the
schematic" for every row of the ladder configuration, the extracted-core rows too; each run's
`cells.spice` holds integ2 as "extracted by Magic". Supply rejection at code 16 and the trimmed and
untrimmed offsets take the worst of four mismatch samples (seeds 1 to 4) at each corner; the other
rows are nominal. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The passband record drives 1 kHz at 1 Vpp and
12 kHz at 0.5 Vpp differential together, and one transient a corner gives the gain, THD, the 12 kHz
attenuation and the model's error.

| Row | Source | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|---|
| Passband gain at 1 kHz (function_tt, gain_1k) | extracted core | -0.3 to 0.3 dB | -0.006 | 0.001 | -0.011 | met |
| THD at 1 kHz, 1 Vpp, harmonics 2 to 5 (stretch) | extracted core | at most -60 dB | -82.2 | -73.0 | -80.6 | met |
| Attenuation at 12 kHz, beside the 1 kHz tone | extracted core | at least 28 dB | 30.97 | 31.00 | 30.99 | met |
| Supply rejection at 1 kHz, code 16, worst of 4 samples | extracted core | at least 50 dB | 73.5 | 73.6 | 72.3 | met |
| Supply rejection at 1 kHz, codes 0 and 31 (project) | extracted core | at least 50 dB | 67.0, 75.2 | 70.1, 79.9 | 65.7, 80.8 | met |
| Supply rejection at 20 kHz, worst of 4 samples (stretch) | extracted core | at least 40 dB | 74.6 | not run | not run | met |
| Output offset after trim, worst of 4 samples | extracted core | at most 5 mV | 0.78 | 0.55 | 0.86 | met |
| Output offset before trim (no limit) | extracted core | | 0.85 to 2.65 | 0.95 to 2.58 | 0.74 to 2.73 | printed |
| In-band noise at 85 C, each corner's process and supply (estimate) | extracted core | at most 150 uVrms | 80.9 | 80.3 | 83.7 | met |
| The same over 0.3 to 3 kHz (no limit, estimate) | extracted core | | 73.4 | 72.8 | 76.0 | printed |
| The same, integ2 as its schematic (project, estimate) | schematic | at most 150 uVrms | 83.1 | 84.0 | 85.7 | met |
| Supply power | extracted core | at most 0.8 mW at tt | 0.369 | | | met |
| Start-up to within the bands (ladder_ctrl as transistors) | extracted core | at most 500 us | 68.1 | 44.6 | 21.2 | met |
| Integrator release after rst_n, in clock periods (project) | extracted core | 9 to 10 | 9.44 | 9.44 | 9.44 | met |
| Output common-mode error of the integrators (project) | extracted core | at most 5 mV | 1.52 | 0.92 | 1.88 | met |
| Differential phase margin, worst integrator and phase | schematic | at least 60 deg | 82.7 | 93.6 | 71.7 | met |
| The same at ff, 1.98 V, -40 C (project) | schematic | at least 60 deg | | | 78.0 | met |
| Common-mode phase margin | schematic | at least 45 deg | 119.6 | 125.0 | 114.3 | met |
| The same at ff, 1.98 V, -40 C (project) | schematic | at least 45 deg | | | 115.9 | met |
| OTA supply current (project) | schematic | at most 70 uA | 58.2 | 60.1 | 57.1 | met |
| OTA DC gain (project) | schematic | at least 60 dB | 77.6 | 77.3 | 75.9 | met |
| OTA unity-gain frequency (project) | schematic | at least 1.2 MHz | 2.44 | 3.12 (2.00 at 85 C) | 2.23 | met |
| OTA input-pair and tail saturation margins (project) | schematic | at least 0.05 V | 0.91, 0.178 | 0.60, 0.144 | 1.22, 0.210 | met |
| Switch on-resistance, 0.4 to 1.4 V (project) | schematic | at most 5 kohm | 0.96 | 3.35 | 0.66 | met |
| Non-overlap gaps of the clock phases (project) | schematic | 10 to 100 ns | 25.1 to 46.3 | 34.7 to 65.9 | 20.1 to 36.8 | met |
| Early phases off before the late ones (project) | schematic | at least 5 ns | 13.2 | 20.0 | 10.1 | met |
| Slowest 10 to 90% phase edge into 0.5 pF (project) | schematic | at most 5 ns | 0.93 | 1.08 | 0.86 | met |
| Trim DAC step, all 32 codes, signed (project) | schematic | 96 to 178 nA | 122.1 | 111.3 | 132.0 | met |
| Trim DAC step spread against the mean step (project) | schematic | at most 1% | 0.012 | 0.046 | 0.005 | met |
| Trim DAC net current on tp and tn (project) | schematic | at most 6.8 nA | 0.88 | 1.89 | 0.28 | met |
| Trim DAC change for 50 mV on vdd (project) | schematic | at most 2 nA | 0.48 | 0.47 | 0.50 | met |
| Trim step at the output, all 32 codes, signed (project) | schematic | 0.75 to 2.25 mV | 1.45 to 1.53 | 1.12 to 1.17 | 1.80 to 1.92 | met |
| Output shift for 50 mV on vdd at codes 0 and 31 (project) | schematic | at most 25 uV | 16.4 | 15.6 | 17.0 | met |
| Charge-transfer ratio Cu/CI2 against 1/6.0456 (integ2 configuration) | extracted core | within 0.5% | -0.042% | -0.093% | -0.115% | met |
| Summing node to V1, V3 or a phase line (integ2) | extraction | at most 1 fF | 0.35 | | | met |
| cmfb or vbcm to a switching phase line (integ2) | extraction | at most 0.5 fF | 0.45 | | | met |
| Summing node to own less opposite output (integ2) | extraction | at most 6 fF | 4.28 | | | met |
| Difference between the two sides of any node (integ2) | extraction | at most 2 fF | 0.91 | | | met |
| Passband ripple, 0.3 to 3.4 kHz | model | at most 0.3 dB | 0.174 | 0.175 | 0.174 | met |
| Model minus transistors, gain at 1 kHz, in the passband record | model and extracted core | -0.1 to 0.1 dB | 0.007 | 0.004 | 0.007 | met |
| Trim step at the output through ladder_ctrl's register (project) | schematic | 0.75 to 2.25 mV | 1.45 to 1.53 | 1.12 to 1.17 | 1.80 to 1.92 | met |
| Output shift for 50 mV on vdd at codes 0 and 31 through ladder_ctrl (project) | schematic | at most 25 uV | 16.5 | 15.8 | 18.4 | met |
| Logic bench failures, unknown outputs after reset | RTL and synthesised netlist in Icarus | 0 | 0, 0 | | | met |
| Routing and DRC violations after the flow | routed ladder_ctrl | 0 | 0 | | | met |
| Worst setup and hold slack, slow and fast, 5% derate | routed ladder_ctrl, extracted | at least 0 ns | 3904.2, 0.187 | | | met |

Against the CI run of c49ab74, the passband, stopband and model check became one record a corner, so
the gain, THD, 12 kHz and model rows read a new transient, and every other whole-filter deck gained a
second input tone held at zero (two more voltage sources). The rows that carry the trapezoidal
rule's scatter moved: THD by up to 4 dB, supply rejection at the code ends by up to 3.1 dB and at
code 16 by 0.1 dB, the 12 kHz attenuation by under 0.03 dB, and the 1 kHz gain and the model's
error by 0.001 dB. Every other figure of the table, integ2's rows included, read as at c49ab74 to its
digits, as the runs of 834aa32, fcb2fd7 and 26c3336 had. The integ2 layout of this run draws its npc
to the kit's rule licon.15 (design notes, "Gate contacts short of npc"), and its extracted netlist is
that of c49ab74 line for line. Every row was met in each run.

Against the CI run of 2a1d3ba, the trim path changed (38 MOSFETs in place of 120, see below) and
nothing else in the circuit did. Its rows moved by under 0.05 mV at the output and 0.1 nA in the DAC.
Every seed now draws different mismatch for the ladder's devices, because the DAC before them in the
netlist draws fewer numbers, so the offsets and the code-16 supply rejection are new samples of the
same spread. THD, psrr at the code ends and psrr20k moved by up to 7 dB in either direction, within
the numerical scatter of the trapezoidal rule at trtol 14 (design notes, "Transient tolerance").

The coupling rows read one extracted netlist, the same for every corner. integ2 passes the kit's
KLayout DRC deck, Magic's full rules and LVS (netgen) in the same run. The sampled-data response from
the charge equations (`python3 sizing/ladder.py`, not a transistor run) gives 0.002 dB at 1 kHz,
0.174 dB of ripple, 31.34 dB at 12 kHz and the zero at 8.91 kHz. In the same CI run the planted
circuit fault `tests/faults/integ1_v2_crossed.patch` is caught by function_tt, the layout fault
`tests/faults/integ2_phase_under_sp.patch` by coupling_inputs, the model fault
`tests/faults/integ1_zero_small.patch` (integ1's zero-forming capacitor sized from Cu instead of CI1)
by the model's ripple row, and the logic fault `tests/faults/ctrl_early_release.patch` (the release
one period early) by the logic bench. The second layout fault, `tests/faults/integ2_npc_short.patch`
(npc 0.075 um past the gate contacts), passes the sign-off run's KLayout deck, Magic's rules and LVS,
and the project's own check of licon.15 (`invox/layout_rules.py`) fails on it. All three
configurations end in SIGNOFF PASS. What is still open, with its reason, is in `signoff/pending`,
which CI prints after the verdict.

### The trim path

trim_dac holds the trim path's 38 MOSFETs, and ladder_ctrl's register drives it directly. Each binary
weight is one instance of the 1/16 unit sink with m = mult = 2^k behind its cascode: m carries the
current of 2^k units in one device evaluation, and the kit divides its mismatch by sqrt(l w mult), so
the bit draws the spread of its 2^k units. A bit steers through an NMOS to tp and a low-threshold PMOS
to tn on the same code line, so no inverter is needed. The reference of the common-mode return and
its outputs are multiplied units as well. The cell's figures at the three corners are those of the
120-device path to within 0.03 nA, and over 100 mismatch samples at tt the spread matched too (design
notes, "A lean trim path").

### Crossings, mismatch and swing

Outside CI, `make crossings` runs each block's shortest bench (tg, phase_gen, ota, stability,
trim_dac, trim_path and common_mode) at six crossings of the specification's ranges: ss at -40 C and
85 C at 1.62 V, ff at 85 C at 1.62 V and at -40 C at 1.98 V, ss devices with low resistors and
capacitors, and ff devices with high ones. At commit edc8738, with the lean trim path, every row was
met at every crossing; `doc/crossings.md` holds each figure.

`make mismatch` runs the supply rejection and the trim command over 30 mismatch samples at ss_cold,
with seeds 10001 to 10030 that CI never draws, on the whole filter with integ2 extracted
(`doc/mismatch.md`, run at commit edc8738, the circuit of this CI run; the datasheet shows the
distributions):

| Figure | Smallest | Largest | Mean | Sigma |
|---|---|---|---|---|
| Supply rejection at 1 kHz, code 16 | 66.56 dB | 90.15 dB | 74.87 dB | 5.71 dB |
| Output offset after trim | 0.08 mV | 1.20 mV | 0.63 mV | 0.33 mV |
| Output offset before trim | 0.04 mV | 4.50 mV | 1.53 mV | 1.38 mV |

`make swing` raises the 1 kHz input from 1 Vpp differential in 0.25 Vpp steps at each corner until
THD on the held output samples passes 1% (`doc/swing.md`, commit 2c1b927, the same circuit). The 1%
point is set by the output stage's headroom, once a held output comes within about 0.1 V of a rail.

| Corner | 1% THD, input | Output | Dynamic range, 0.3 to 3.4 kHz | 0.3 to 3 kHz |
|---|---|---|---|---|
| tt | 3.46 Vpp differential (ain 0.864 V) | 1.212 Vrms | 83.5 dB | 84.4 dB |
| ss_cold | 3.19 Vpp (ain 0.797 V) | 1.117 Vrms | 82.9 dB | 83.7 dB |
| ff_hot | 3.37 Vpp (ain 0.843 V) | 1.180 Vrms | 83.0 dB | 83.8 dB |

The dynamic range is the 1% output level over the in-band noise estimate at 85 C of this CI run
(`python3 doc/plots.py range`). For ss_cold the swing is at -40 C and the noise at 85 C.

### The fifth-order variant

ladder5 is the fifth-order Chebyshev lowpass of the founding paper (Section V and Table II), with
0.1 dB of ripple to 3.4 kHz, built from the same ota, cmfb, tg, phase_gen, trim_dac and ladder_ctrl
with five integrators of its own (c5i1, c5i24 for integrators 2 and 4, c5i3 and c5i5), bias5 and the
same pins as ladder3. `signoff/cheb5.toml` judges it at the same three corners, with every cell as
its schematic and the integrators' wire loads from integ2's extraction. Its slowest pole pair
(3.72 kHz, Q 3.25) rings for 278 us, so every window of its benches opens 212 clock periods
(1.656 ms) after the release or the step before it. The datasheet has its curves, power and area.

The figures below come from the clean-clone CI run of commit c49ab74 (`build/signoff/cheb5/`),
which ended in SIGNOFF PASS for the variant and read every figure of the runs of fcb2fd7 and 26c3336
again, as the runs of 0aa5aa7 and f993a0d did, except the two rows marked with their make target,
which the variant's CI budget cannot carry (`signoff/pending`). ladder_ctrl is cosimulated in every
transient, and the power bench adds the logic alone as kit transistors.

| Row | Source | Limit | tt | ss_cold | ff_hot | State | Run |
|---|---|---|---|---|---|---|---|
| Passband gain at 1 kHz | schematic | -0.3 to 0.3 dB | -0.012 | -0.006 | -0.020 | met | CI, c49ab74 |
| Attenuation at 8 kHz, beside the 1 kHz tone | schematic | at least 40 dB | 42.34 | 42.33 | 42.36 | met | CI, c49ab74 |
| Passband ripple, 0.3 to 3.4 kHz | model | at most 0.15 dB | 0.112 | 0.112 | 0.112 | met | CI, c49ab74 |
| Model minus transistors, gain at 1 kHz | model and schematic | -0.1 to 0.1 dB | 0.006 | 0.005 | 0.008 | met | CI, c49ab74 |
| Supply rejection at 1 kHz, worst of 4 samples | schematic | at least 50 dB | | 78.6 | | met | `make cheb5-psrr` at 9b358a9 |
| Output offset after trim, worst of 4 samples | schematic | at most 5 mV | | | 0.82 | met | `make cheb5-trim` at 640e5b2 |
| In-band noise at 85 C (estimate) | schematic | at most 150 uVrms | 110.7 | 113.1 | 113.8 | met | CI, c49ab74 |
| The same over 0.3 to 3 kHz (no limit, estimate) | schematic | | 99.6 | 101.6 | 102.4 | printed | CI, c49ab74 |
| Supply power | schematic | at most 0.8 mW at tt | 0.592 | | | met | CI, c49ab74 |
| Start-up to within the bands | schematic | at most 500 us | 29.0 | 52.5 | 21.2 | met | CI, c49ab74 |
| Non-overlap gaps at ladder5's own loads (project) | schematic | 10 to 100 ns | 24.0 to 46.1 | 34.2 to 64.9 | 19.5 to 36.1 | met | CI, c49ab74 |
| Early phases off before the late ones (project) | schematic | at least 5 ns | 13.7 | 20.0 | 10.0 | met | CI, c49ab74 |
| Early phases on no later than the late ones (project) | schematic | at least 0 ns | 8.0 | 10.1 | 6.0 | met | CI, c49ab74 |
| Slowest 10 to 90% phase edge at ladder5's own loads (project) | schematic | at most 5 ns | 1.37 | 1.57 | 1.27 | met | CI, c49ab74 |

The planted circuit fault `tests/faults/c5i3_unit_missing.patch` (one unit missing from each side of
integrator 3's integrating array) is caught by the ripple row in the same run, at 0.231 to 0.232 dB.
`make cheb5-psrr` reads each record with the window at 0.8 ms as well: 70.9 to 79.5 dB there against
78.6 to 84.7 dB at 1.656 ms, so the early window misreads the variant by up to 10 dB. The phase edge
is read with a 1 ns step limit, which overstates it (design notes, "Phase edges read the time step").

## Getting started

Each command below first runs `scripts/setup.sh` on a fresh clone, which installs what is
missing as Debian packages and puts the Python packages of `requirements.txt` (numpy, pytest, gdstk, klayout) into
`.venv`, a virtual environment over the first `python3` on PATH, with pip filling only what that
interpreter lacks. The Makefile puts `.venv/bin` first on PATH, so the bench commands use it too.

| Command | What it does |
|---|---|
| `make response` | builds the gm/ID and delay tables, prints the sampled-data response from the charge equations, then runs the transistor record of 1 and 12 kHz (the passband bench, with the model check) at tt |
| `make gds` | draws the core, integ2, into `build/gds/integ2.gds` (`make picture` redraws `doc/integ2.png` from it) |
| `python3 -m invox.layout_rules build/gds/integ2.gds` | the kit's rule licon.15 (npc 0.1 um past every poly licon) on the built core, which the KLayout deck of the sign-off run leaves out; pytest runs it too |
| `make test` | pytest, builds the core's GDS, then `signoff run` on every configuration in `signoff/`, side by side, then prints `signoff/pending` |
| `make crossings` | outside CI: the block benches at the crossings of `sweeps/crossings.toml`, then `doc/crossings.md` |
| `make mismatch` | outside CI: supply rejection and the trim over 30 mismatch samples at ss_cold, then `doc/mismatch.md` |
| `make swing` | outside CI: the 1 kHz tone alone (`benches/swing.sp`) from 1 Vpp differential upward in 0.25 Vpp steps at each corner until THD passes 1%, then `doc/swing.md` |
| `make rate` | the whole-filter transient at tt, timed side by side with the same bench of `BASE` (782473d, the trim path before it was made lean) in a worktree; with `LOAD=1 BASE=f2a0911`, that commit's passband once on every core at once, the loaded reading that scales CI's CPU to the budget's machine |
| `make trim-transfer` | outside CI: the trim path on tt devices at -40, 27 and 85 C, into `doc/data/trim_transfer.csv` |
| `make lot` | outside CI: the model bench at tt, then the production trim of 1,000 model parts (`scripts/lot.py`), into `doc/data/lot.csv` |
| `make cheb5-psrr` | outside CI: the variant's supply rejection over its 4 mismatch samples at ss_cold, then `doc/cheb5_psrr.md` |
| `make cheb5-trim` | outside CI: the variant's production trim over its 4 mismatch samples at ff_hot, then `doc/cheb5_trim.md` |
| `python3 sizing/ladder5.py` | the variant's capacitors, sampled-data response and slowest mode from the charge equations |
| `python3 sizing/area5.py` | the variant's area estimate, scaled from the drawn integ2 (after `make gds`) |
| `make flow` | ladder_ctrl through the stock OpenROAD flow into `build/flow` (`make flow-picture` redraws `doc/ladder_ctrl.png`) |
| `python3 doc/plots.py collect --label RUN` | after `make test`: copies the datasheet's figures from `build/signoff/ladder` (and `--mismatch build/mismatch`) into `doc/data` |
| `python3 doc/plots.py collect5 --label RUN` | after `make test`: the variant's figures and model response from `build/signoff/cheb5` into `doc/data` |
| `python3 doc/plots.py draw` | redraws the datasheet's plots in `doc/` from `doc/data` |
| `python3 -m invox.trim --lot LOT.csv --codes CODES.csv` | the production trim of a lot (see the datasheet) |

The project needs `signoff`, the sign-off command installed on these machines. Only its last line,
`SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list. One bench at one corner runs with `signoff sim signoff/ladder.toml BENCH --corner tt`.

## Performance

CI's CPU is budgeted in seconds scaled to the machine that set the budget (architecture, "Where the
CPU stands"): `make rate LOAD=1 BASE=f2a0911` runs f2a0911's passband at tt once on every core at
once, and the CI run's CPU is scaled by 46.7 over the mean CPU s per simulated ms that it reads. On
the machine of the CI runs below it read 69.7 (63 to 76 over the eight copies) just after the run of
f993a0d, a scale of 0.670, and 78.0 (69 to 89) just before that of 0aa5aa7, a scale of 0.599. The
two runs' CPU differs by a factor of 1.24 for the same simulations and the two readings by 1.12, so
the scale takes out only part of the machine's spread.

| Figure | Budget | Measured | Command |
|---|---|---|---|
| CPU time of every sign-off run together, scaled | 7,500 s | 6,070 s for commit f993a0d: 9,059 CPU s (ladder 7,365, cheb5 1,565, integ2 129) at a loaded `make rate` of 69.7; 6,739 s for 0aa5aa7: 11,256 CPU s (ladder 9,067, cheb5 2,026, integ2 163) at 78.0. Before the scale was read under load, against 10,000 s unscaled: 9,552 s for fcb2fd7 and 20,765 s for c49ab74, on two other machines | `.ci/run` prints the CPU beside the wall time, with each configuration's share; `make rate LOAD=1 BASE=f2a0911` the scale |
| CPU time of the variant's sign-off run, scaled | 2,500 s | 1,049 s for commit f993a0d (1,565 CPU s at 69.7) and 1,213 s for 0aa5aa7 (2,026 CPU s at 78.0). Before, unscaled: 1,560 s for fcb2fd7 and 3,039 s for c49ab74 | the same |
| Wall time of the whole CI run, 8 cores | 30 min | 1,601 s (26.7 min) for commit f993a0d, of which 1,380 s for the three sign-off runs with the ladder's on 6 cores; 2,000 s (33.3 min) for 0aa5aa7 on the same machine, not met there (`signoff/pending`); 1,927 s for fcb2fd7 and 3,662 s for c49ab74 on two other machines | `.ci/run` on a clean clone |
| CPU time of one whole-filter transient, one ngspice thread, tt | 60 s per simulated ms | 49 s per simulated ms (101 s for the 2.08 ms passband) at commit 7c3be7b with nothing else running; 58 s at 2c1b927 beside four other decks; on the machine of the CI run of 26c3336, 85 s for 7c3be7b and 92 s for 26c3336, side by side with nothing else running | `make rate` |
| The same, against the circuit of 782473d side by side | at most 0.82 | 0.800 at commit 7c3be7b with nothing else running, 0.796 at 2c1b927 beside four other decks, 0.792 before the PMOS switches were widened | `make rate` (`BASE=782473d`) |
| CPU time of one trim sample (choose run and two hold runs, 3.7 ms simulated) | | 212 to 263 s over the 12 samples in the CI run of f993a0d, 245 to 325 s in that of 0aa5aa7 | the trim command's run folders in that run |

The benches of the ladder and integ2 in the CI run of f993a0d took these seconds, each run on one
ngspice thread, read from their run folders' file times (`scripts/bench_times.py`, printed by
`.ci/run`). They add up to 7,714 s against the 7,494 CPU s that the shell counted, because a run also
waits on the machine.

| Benches | Runs | Seconds |
|---|---|---|
| trim (production procedure, 4 samples at each corner) | 12 | 2,854 |
| psrr at code 16 (4 samples at each corner) | 12 | 1,539 |
| passband (the two-tone record with the model check), psrr at the code ends, psrr20k | 13 | 1,434 |
| startup and power (ladder_ctrl as kit transistors) | 4 | 940 |
| common_mode | 3 | 101 |
| the planted faults | 8 | 168 |
| block decks (ota, stability, tg, phase_gen, trim_dac, trim_path, trim_path_ctrl) and integ2's ratio | 26 | 491 |
| commands (noise, noise_schematic, model, logic, flow, coupling) | 14 | 187 |

In the same run the variant's benches took these seconds (the same file times), 1,599 s in all
against the 1,565 CPU s that its run's shell counted.

| Benches of the variant | Runs | Seconds |
|---|---|---|
| passband (one two-tone transient a corner, with the model check) | 3 | 737 |
| startup | 3 | 422 |
| power (ladder5 with the logic cosimulated, then the logic alone) | 1 | 248 |
| phase_gen at ladder5's own loads (the whole filter for one clock period) | 3 | 101 |
| model, noise and the planted fault | 9 | 91 |

The whole-filter transient now carries about 350 MOSFETs: 84 in the extracted integ2 (the schematic
has 59, the rest are split fingers and matching dummies), 84 in the phase generator, 67 and 59 in
integ1 and integ3, 38 in the trim path and 17 in the bias tree. ngspice pays about the same for each
kit MOSFET at every Newton iteration whatever it does, so the CPU time follows the device count, and
the trim path's 82 fewer devices took a fifth off every whole-filter transient (design notes, "A lean
trim path"). The rate spreads by up to a fifth from run to run on this machine, and `make rate`
therefore times the base commit in a worktree at the same time. The start-up bench runs the logic as
kit transistors, whose flops need breakpoints after each clock edge and a damped trapezoidal rule
(design notes, "Kit flops on the analog time grid").

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: ota, cmfb, tg, phase_gen, bias, trim_dac (leaf cells), integ1..3 and ladder3; the fifth-order variant's c5i1, c5i24, c5i3, c5i5, bias5 and ladder5 |
| `benches/` | ngspice decks and the post scripts and command benches that measure them; the variant's decks and fixtures in `benches/cheb5/` |
| `invox/` | shared Python: charge equations, noise folding, measurements, trim procedure, table reader, the licon.15 check of a GDS |
| `sizing/` | sizing scripts that print each device's size and its reason from the gm/ID and delay tables |
| `tables/` | the ngspice sweeps behind the tables (built into `build/tables/`) |
| `layout/` | the floorplan script of the drawn core and the Magic generator call for its resistor |
| `sweeps/` | the crossings, swing and trim-transfer configurations and the variant's psrr and trim, outside `signoff/` so that CI does not run them |
| `signoff/` | the configurations (ladder, integ2 and the variant, cheb5), the locked limits, the project's own rows (`parts/`) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the drawn core (`layout.md`), crossings and mismatch pages |
