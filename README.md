# invox-ladder

invox-ladder is a hard macro for the voice-band transmit path of a telephony codec: a fully differential
third-order elliptic switched-capacitor lowpass on SKY130, clocked at 128 kHz. It passes 0 to 3.4 kHz
at 0 dB and has its transmission zero near 8.8 kHz. The filter is a leapfrog simulation of a doubly
terminated LC ladder ("Design Techniques for MOS Switched Capacitor Ladder Filters", Jacobs, Allstot,
Brodersen and Gray, Section VI), so it keeps the low sensitivity of the passive prototype. The macro
shares its 1.8 V rail with the codec's DSP, which makes supply rejection its main concern. A 5-bit
output-offset trim and the production procedure that sets it are part of the macro. It runs from 1.62
to 1.98 V and from -40 to 85 C.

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

The figures below come from the clean-clone CI run of commit 2a1d3ba on 2026-12-24 (`.ci/run` with an
empty HOME, reports in `build/signoff/ladder/` and `build/signoff/integ2/`). ladder_ctrl runs as its
synthesised netlist cosimulated in Icarus in the whole-filter transients, and as the kit's transistor
cells in the start-up and power benches. The datasheet (`doc/datasheet.md`) gives the main figures
with their curves. In every whole-filter row
(passband, stopband, supply rejection, start-up, common mode, trim and the first noise row) integ2 is
its extraction from the drawn layout and every other cell is its schematic, which the table marks
"extracted core". The block rows (OTA, stability, switches, phase generator, trim DAC and trim path)
simulate schematics alone. signoff prints "met on the schematic" for every row of the ladder
configuration, the extracted-core rows too; each run's `cells.spice` holds integ2 as "extracted by
Magic". Supply rejection at code 16 and the trimmed and untrimmed offsets take the worst of four
mismatch samples (seeds 1 to 4) at each corner; the other rows are nominal. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
85 C, low).

| Row | Source | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|---|
| Passband gain at 1 kHz (function_tt, gain_1k) | extracted core | -0.3 to 0.3 dB | -0.007 | 0.002 | -0.011 | met |
| THD at 1 kHz, 1 Vpp (stretch) | extracted core | at most -60 dB | -77.5 | -73.5 | -75.6 | met |
| Attenuation at 12 kHz | extracted core | at least 28 dB | 30.99 | 30.98 | 31.00 | met |
| Supply rejection at 1 kHz, code 16, worst of 4 samples | extracted core | at least 50 dB | 72.5 | 69.9 | 71.5 | met |
| Supply rejection at 1 kHz, codes 0 and 31 (project) | extracted core | at least 50 dB | 70.0, 76.0 | 69.6, 76.5 | 63.2, 72.9 | met |
| Supply rejection at 20 kHz, worst of 4 samples (stretch) | extracted core | at least 40 dB | 76.6 | not run | not run | met |
| Output offset after trim, worst of 4 samples | extracted core | at most 5 mV | 0.81 | 0.71 | 0.92 | met |
| Output offset before trim (no limit) | extracted core | | 0.02 to 0.99 | 0.07 to 0.95 | 0.13 to 1.04 | printed |
| In-band noise at 85 C, each corner's process and supply (estimate) | extracted core | at most 150 uVrms | 80.9 | 80.3 | 83.7 | met |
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
| Trim DAC step spread against the mean step (project) | schematic | at most 1% | 0.012 | 0.023 | 0.022 | met |
| Trim DAC change for 50 mV on vdd (project) | schematic | at most 2 nA | 0.48 | 0.46 | 0.50 | met |
| Trim step at the output, all 32 codes, signed (project) | schematic | 0.75 to 2.25 mV | 1.45 to 1.53 | 1.12 to 1.17 | 1.80 to 1.92 | met |
| Output shift for 50 mV on vdd at codes 0 and 31 (project) | schematic | at most 25 uV | 16.4 | 15.5 | 21.6 | met |
| Charge-transfer ratio Cu/CI2 against 1/6.0456 (integ2 configuration) | extracted core | within 0.5% | -0.042% | -0.093% | -0.115% | met |
| Summing node to V1, V3 or a phase line (integ2) | extraction | at most 1 fF | 0.35 | | | met |
| cmfb or vbcm to a switching phase line (integ2) | extraction | at most 0.5 fF | 0.45 | | | met |
| Summing node to own less opposite output (integ2) | extraction | at most 6 fF | 4.28 | | | met |
| Difference between the two sides of any node (integ2) | extraction | at most 2 fF | 0.91 | | | met |
| Passband ripple, 0.3 to 3.4 kHz | model | at most 0.3 dB | 0.174 | 0.175 | 0.174 | met |
| Model minus transistors, gain at 1 kHz | model and extracted core | -0.1 to 0.1 dB | 0.007 | 0.003 | 0.007 | met |
| Trim step at the output through ladder_ctrl's register (project) | schematic | 0.75 to 2.25 mV | 1.45 to 1.53 | 1.12 to 1.17 | 1.80 to 1.92 | met |
| Output shift for 50 mV on vdd at codes 0 and 31 through ladder_ctrl (project) | schematic | at most 25 uV | 16.5 | 15.8 | 18.2 | met |
| Logic bench failures, unknown outputs after reset | RTL and synthesised netlist in Icarus | 0 | 0, 0 | | | met |
| Routing and DRC violations after the flow | routed ladder_ctrl | 0 | 0 | | | met |
| Worst setup and hold slack, slow and fast, 5% derate | routed ladder_ctrl, extracted | at least 0 ns | 3904.2, 0.187 | | | met |

Against the CI run of commit 313971b, THD reads about 10 dB higher (worse) and supply rejection at
code 31 4 to 9 dB lower, both still far inside their limits. Two changes came in between: the
cosimulated decks run at xtrtol 14 in place of 7, and the phase generator's drivers got 0.18 um NMOS
(design notes, "Longer NMOS in the phase generator's drivers"). Reference runs at xtrtol 1 of the
same circuit gave THD -79.7 dB and supply rejection at code 31 71.1 dB at tt, and 65.5 and 71.6 dB at
codes 0 and 31 at ff_hot, so the figures near 70 dB carry up to 5 dB of numerical scatter and the
earlier, better THD and code 31 figures were partly numerical (design notes, "Transient tolerance").
The offsets moved because ladder_ctrl now follows the ladder in the netlist, so each seed draws the
analog devices' mismatch as it did before ladder_ctrl came in. The CI runs of a89c453 and 40abf48
gave every figure of this table the same, except start-up at tt (52.5 us) and power (0.36888 mW),
whose decks then integrated the transistor logic with gear.

The coupling rows read one extracted netlist, the same for every corner. integ2 passes the kit's
KLayout DRC deck, Magic's full rules and LVS (netgen) in the same run. The sampled-data response from
the charge equations (`python3 sizing/ladder.py`, not a transistor run) gives 0.002 dB at 1 kHz,
0.174 dB of ripple, 31.34 dB at 12 kHz and the zero at 8.91 kHz. In the same CI run the planted
circuit fault `tests/faults/integ1_v2_crossed.patch` moves the 1 kHz gain to 11.58 dB, so function_tt
catches it, and the layout fault `tests/faults/integ2_phase_under_sp.patch` takes the summing node to
phase coupling to 1.88 fF, so coupling_inputs catches it. The model fault
`tests/faults/integ1_zero_small.patch` (integ1's zero-forming capacitor sized from Cu instead of CI1)
takes the model's ripple to 0.66 dB at every corner, and the logic fault
`tests/faults/ctrl_early_release.patch` (the release one period early) fails 16 checks of the logic
bench. Both configurations end in SIGNOFF PASS. What is still open, with its reason, is in
`signoff/pending`, which CI prints after the verdict.

### Crossings and mismatch

Outside CI, `make crossings` runs each block's shortest bench (tg, phase_gen, ota, stability,
trim_dac, trim_path and common_mode) at six crossings of the specification's ranges: ss at -40 C and
85 C at 1.62 V, ff at 85 C at 1.62 V and at -40 C at 1.98 V, ss devices with low resistors and
capacitors, and ff devices with high ones. Every row was met at every crossing; `doc/crossings.md`
holds each figure. The crossings found the stability deck latched on ff devices at 1.62 V, which the
design notes describe, and the deck was mended before that run.

`make mismatch` runs the supply rejection and the trim command over 30 mismatch samples at ss_cold,
with seeds 10001 to 10030 that CI never draws, on the whole filter with integ2 extracted
(`doc/mismatch.md`, run at commit 69d2320, before ladder_ctrl came into the decks and the phase generator's drivers got 0.18 um NMOS; the datasheet
shows the distributions):

| Figure | Smallest | Largest | Mean | Sigma |
|---|---|---|---|---|
| Supply rejection at 1 kHz, code 16 | 67.85 dB | 88.38 dB | 75.34 dB | 5.03 dB |
| Output offset after trim | 0.11 mV | 1.46 mV | 0.69 mV | 0.32 mV |
| Output offset before trim | 0.07 mV | 5.29 mV | 2.25 mV | 1.40 mV |

## Getting started

Each command below first runs `scripts/setup.sh` on a fresh clone, which installs what is
missing as Debian packages and puts the Python packages of `requirements.txt` (numpy, pytest, gdstk) into
`.venv`, a virtual environment over the first `python3` on PATH, with pip filling only what that
interpreter lacks. The Makefile puts `.venv/bin` first on PATH, so the bench commands use it too.

| Command | What it does |
|---|---|
| `make response` | builds the gm/ID and delay tables, prints the sampled-data response from the charge equations, then runs the transistor passband and stopband benches at tt |
| `make gds` | draws the core, integ2, into `build/gds/integ2.gds` (`make picture` redraws `doc/integ2.png` from it) |
| `make test` | pytest, builds the core's GDS, then `signoff run` on every configuration in `signoff/`, side by side, then prints `signoff/pending` |
| `make crossings` | outside CI: the block benches at the crossings of `sweeps/crossings.toml`, then `doc/crossings.md` |
| `make mismatch` | outside CI: supply rejection and the trim over 30 mismatch samples at ss_cold, then `doc/mismatch.md` |
| `make trim-transfer` | outside CI: the trim path on tt devices at -40, 27 and 85 C, into `doc/data/trim_transfer.csv` |
| `make lot` | outside CI: the model bench at tt, then the production trim of 1,000 model parts (`scripts/lot.py`), into `doc/data/lot.csv` |
| `make flow` | ladder_ctrl through the stock OpenROAD flow into `build/flow` (`make flow-picture` redraws `doc/ladder_ctrl.png`) |
| `python3 doc/plots.py collect --label RUN` | after `make test`: copies the datasheet's figures from `build/signoff/ladder` (and `--mismatch build/mismatch`) into `doc/data` |
| `python3 doc/plots.py draw` | redraws the datasheet's plots in `doc/` from `doc/data` |
| `python3 -m invox.trim --lot LOT.csv --codes CODES.csv` | the production trim of a lot (see the datasheet) |

The project needs `signoff`, the sign-off command installed on these machines. Only its last line,
`SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list. One bench at one corner runs with `signoff sim signoff/ladder.toml BENCH --corner tt`.

## Performance

| Figure | Budget | Measured | Command |
|---|---|---|---|
| CPU time of every sign-off run together | 10,000 s | 9,383 s for commit a89c453, 10,206 s for commit 40abf48 (the same simulations) and 10,257 s for commit 2a1d3ba (start-up and power 644 s cheaper, every other bench about 15% dearer on a slower run), ladder and integ2 side by side; 12,704 s for commit 313971b before the phase generator's drivers and xtrtol changed | `.ci/run` prints it beside the wall time |
| Wall time of the whole CI run, 8 cores | 30 min | 1570, 1748 and 1611 s (26.2, 29.1 and 26.9 min) for commits a89c453, 40abf48 and 2a1d3ba, of which 1429, 1587 and 1466 s for the two sign-off runs; 2034 s for commit 313971b | `.ci/run` on a clean clone |
| CPU time of one whole-filter transient, one ngspice thread, tt | 60 s per simulated ms | 56, 58, 62 and 69 s per simulated ms (117 to 143 s for the 2.08 ms passband) in four runs one after another at commit a89c453, with nothing else of ours running | `make rate` (runs `scripts/rate.sh`) |
| CPU time of one trim sample (choose run and two hold runs, 3.7 ms simulated) | | 240 to 261 s at ff_hot, 248 to 262 s at tt and 265 to 271 s at ss_cold in the CI run of a89c453, against 1005 to 1035, 361 to 380 and 332 to 350 s in that of 313971b | the trim command's run folders in that run |

The whole-filter transient carries about 415 transistors: the trim DAC's binary weights are 31
repeated unit sinks, and the extracted integ2 holds 84 MOSFETs (the schematic has 59, the rest are
split fingers and matching dummies) and 361 wire capacitors. About 80% of the time goes to evaluating
the BSIM4 devices at 4 to 5 Newton iterations a time point, and the bench lengths are those of the
architecture. The rate spreads by a fifth from run to run on this machine, so it sits on its budget,
not under it, and the rate row stays pending.

The trim command used to dominate the CI run. On ff devices at -40 C its hold transient cost about
six times what the same deck cost at 85 C, because Newton could not converge on the phase
generator's 1 and 4 um nfet_01v8 at 0.15 um as their outputs settled after each clock edge. With
those NMOS at 0.18 um, the same run takes a ninth of the iterations, and an ff_hot trim sample costs
what a tt one does. The cosimulated decks also run at xtrtol 14, the trtol that the other whole-
filter decks had already taken. The same benches take up to a fifth more CPU time in one run than in
another on this machine, as the rate does, so the 10,000 s cap is met in one of the three runs and
missed in two, and stays pending. The start-up bench runs the logic as kit transistors, whose flops
need breakpoints after each clock edge and a damped trapezoidal rule (design notes, "Kit flops on
the analog time grid"). The design notes give the runs behind these figures and the settings that
were tried.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: ota, cmfb, tg, phase_gen, bias, trim_dac, trim_buf (leaf cells), integ1..3 and ladder3 |
| `benches/` | ngspice decks and the post scripts and command benches that measure them |
| `invox/` | shared Python: charge equations, noise folding, measurements, trim procedure, table reader |
| `sizing/` | sizing scripts that print each device's size and its reason from the gm/ID and delay tables |
| `tables/` | the ngspice sweeps behind the tables (built into `build/tables/`) |
| `layout/` | the floorplan script of the drawn core and the Magic generator call for its resistor |
| `sweeps/` | the crossings configuration, outside `signoff/` so that CI does not run it |
| `signoff/` | the configuration, the locked limits, the project's own rows (`parts/`) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the drawn core (`layout.md`), crossings and mismatch pages |
