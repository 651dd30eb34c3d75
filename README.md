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
 iref -----> bias -------> OTA currents, trim DAC current, CMFB reference vbcm
 trim[4:0] -> trim_dac --> differential current into the first stage of integ3's OTA
 rst_n ----> inverter pair -> shorts every integrating capacitor while low
```

Integrators 1 and 3 transfer charge on phase 1 and integrator 2 on phase 2. Each integrator is a
fully differential two-stage Miller OTA with a switched-capacitor CMFB, parasitic-insensitive branches
with low-threshold transmission gates, bottom-plate sampling on the early phases, and MIM capacitors in
units of Cu = 1 pF. Signs are set by crossing the differential wires.

## Results

The figures below come from the clean-clone CI run of commit 32e02c7 on 2026-12-23
(`.ci/run`, report in `build/signoff/ladder/report.json`). Every one is simulated on the schematic
netlists of `cells/`; no layout is drawn or extracted yet and the real-number model is not built. The
rows of supply rejection at trim code 16 (1 kHz and 20 kHz) and of the trimmed and untrimmed offsets
take the worst of four mismatch samples (seeds 1 to 4) at each corner; the other rows are nominal.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Passband gain at 1 kHz (function_tt, gain_1k) | -0.3 to 0.3 dB | -0.003 | 0.002 | -0.009 | met |
| THD at 1 kHz (stretch) | at most -60 dB | -90.1 | -87.5 | -86.7 | met |
| Attenuation at 12 kHz | at least 28 dB | 30.99 | 30.98 | 31.00 | met |
| Supply rejection at 1 kHz, trim code 16 | at least 50 dB | 86.8 | 82.3 | 88.8 | met |
| Supply rejection at 1 kHz, codes 0 and 31 (project) | at least 50 dB | 68.6, 68.9 | 74.7, 75.6 | 73.2, 72.9 | met |
| Supply rejection at 20 kHz (stretch) | at least 40 dB | 63.2 | not run | not run | met |
| Output offset after trim | at most 5 mV | 1.00 | 1.00 | 0.92 | met |
| Output offset before trim (no limit) | | 0.59 to 6.10 | 0.68 to 6.14 | 0.37 to 5.92 | printed |
| In-band output noise at 85 C, each corner's process and supply (estimate) | at most 150 uVrms | 77.6 | 76.7 | 79.9 | met |
| Supply power | at most 0.8 mW at tt | 0.439 | | | met |
| Differential phase margin, worst integrator and phase | at least 60 deg | 84.9 | 96.4 | 72.7 | met |
| Common-mode phase margin | at least 45 deg | 125.8 | 130.5 | 121.7 | met |
| Start-up to within the bands | at most 500 us | 36.8 | not settled in the 1.2 ms record (1185 printed) | 896 | missed, pending |
| Output common-mode error of the integrators (project) | at most 5 mV | 2.7 | 11.9 | 11.2 | missed, pending |
| OTA supply current (project) | at most 70 uA | 69.8 | 74.8 | 66.2 | missed, pending |
| OTA DC gain (project) | at least 60 dB | 78.5 | 78.4 | 76.9 | met |
| OTA unity-gain frequency (project) | at least 1.2 MHz | 2.75 | 3.94 (2.24 at 85 C) | 2.39 | met |
| OTA input-pair and tail saturation margins (project) | at least 0.05 V | 0.90, 0.152 | 0.59, 0.113 | 1.19, 0.190 | met |
| Switch on-resistance, 0.4 to 1.4 V (project) | at most 5 kohm | 0.96 | 3.35 | 0.66 | met |
| Non-overlap gaps of the clock phases (project) | 10 to 100 ns | 25.0 to 46.4 | 34.7 to 65.8 | 19.8 to 36.9 | met |
| Early phases off before the late ones (project) | at least 5 ns | 12.9 | 19.8 | 9.9 | met |
| Slowest 10 to 90% phase edge into 0.5 pF (project) | at most 5 ns | 0.91 | 1.07 | 0.86 | met |
| Trim DAC step, all 32 codes, signed (project) | 96 to 178 nA | 134.2 to 134.2 | 124.3 to 160.0 | 112.7 to 142.4 | met |
| Trim DAC imbalance at code 16 (project) | -34 to 34 nA | 0.0 | 17.9 | -14.9 | met |
| Trim DAC change for 50 mV on vdd (project) | at most 2 nA | 0.56 | 0.59 | 0.56 | met |
| Trim step at the output, all 32 codes, signed (project) | 0.75 to 2.25 mV | 1.48 to 1.56 | 1.14 to 1.47 | 1.45 to 1.94 | met |
| Output shift for 50 mV on vdd at codes 0 and 31 (project) | at most 25 uV | 19.2 | 18.0 | 17.6 | met |
| Passband ripple, 0.3 to 3.4 kHz (model) | at most 0.3 dB | | | | pending |
| Model against transistors at 1 kHz | -0.1 to 0.1 dB | | | | pending |
| Logic rows (bench, reset, route, setup, hold) | | | | | pending |

The sampled-data response from the charge equations (`python3 sizing/ladder.py`, not a transistor
run) gives 0.002 dB at 1 kHz, 0.174 dB of ripple, 31.34 dB at 12 kHz and the zero at 8.91 kHz. The
planted fault `tests/faults/integ2_v3_crossed.patch` moves the 1 kHz gain to 8.29 dB in the same CI
run, so function_tt catches it. What is still open, with its reason, is in `signoff/pending`, which
CI prints after the verdict.

## Getting started

Two commands do everything on a fresh clone; each first runs `scripts/setup.sh`, which installs what is
missing as Debian packages and puts the Python packages of `requirements.txt` (numpy, pytest, gdstk) into
`.venv`, a virtual environment over the first `python3` on PATH, with pip filling only what that
interpreter lacks. The Makefile puts `.venv/bin` first on PATH, so the bench commands use it too.

| Command | What it does |
|---|---|
| `make response` | builds the gm/ID and delay tables, prints the sampled-data response from the charge equations, then runs the transistor passband and stopband benches at tt |
| `make gds` | draws the core, integ2, into `build/gds/integ2.gds` (`make picture` redraws `doc/integ2.png` from it) |
| `make test` | pytest, builds the core's GDS, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs `signoff`, the sign-off command installed on these machines. Only its last line,
`SIGNOFF PASS`, means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
list. One bench at one corner runs with `signoff sim signoff/ladder.toml BENCH --corner tt`.

## Performance

| Figure | Budget | Measured | Command |
|---|---|---|---|
| CPU time of one whole-filter transient, one ngspice thread, tt | 60 s per simulated ms | 57 to 61 s per simulated ms: 122 s for the 2 ms passband bench at commit 97ff166, and 114, 117 and 118 s in three runs of the same decks and cells after commit 02f015e, each on an otherwise idle machine | `make rate` (runs `scripts/rate.sh`) |
| CPU time of one trim sample (choose run and two hold runs, 3.5 ms simulated) | | 527 s at ff_hot, 212 s at tt and 181 s at ss_cold for mismatch seed 1, against 912, 364 and 260 s with the former 1.6 ms hold runs | the trim command on one sample, timed with bash's `time` |
| CPU time of every sign-off run together | 10,000 s | 8,700 to 9,500 s for commit 32e02c7, before the shorter hold runs; no whole CI run since | `.ci/run` prints it beside the wall time |
| Wall time of the whole CI run, 8 cores | 30 min | 1697 s (28.3 min) for commit 32e02c7, of which `signoff run` took 1508 s for the rows and 116 s for the fault; 1641 s (27.4 min) for commit 02f015e, of which 1431 s for the rows and 137 s for the fault | `.ci/run` on a clean clone |

The same deck's CPU time spreads by 7% from run to run, so the rate sits on its budget rather than under it, and it stays pending. About 80% of the time goes to
evaluating the roughly 300 BSIM4 transistors at 4 to 5 Newton iterations a time point. A 500 ns
maximum step and reltol = 2e-3 already cut the first cut's 290 s per ms, and the bench lengths are
those of the architecture.

The trim command dominates the CI run. On ff devices at -40 C its hold transient costs about six
times what the same deck costs at 85 C, because the phase generator's nfet_01v8 pull-downs of 1 um and
wider (the mismatch draw lowering their threshold, the cold raising their mobility) stop Newton from
converging as their outputs settle after each clock edge. ngspice then spends 100 iterations before
it cuts the step. No solver setting helped, so the hold runs were shortened instead: a supply step
moves the offset only through the supply rejection, so each hold run now stops 0.15 ms after it and
the command simulates 3.5 ms a sample instead of 4.8. That saves about 2,460 CPU s over CI's twelve
trim samples (four at each corner, scaled from seed 1), which brings the 8,700 to 9,500 s of commit
32e02c7 to about 6,200 to 7,000 s. With the extracted core (up to 10% more on each whole-filter
transient), the trim DAC's 25 extra unit devices (about 8% more devices) and the drawn core's own
configuration (about 600 s), the estimate is 7,900 to 8,900 s, under the 10,000 s cap. The model,
its check, ladder_ctrl on kit transistors and the logic flow (about 1,060 s as the architecture costs
them) would take it to 8,900 to 9,900 s, which leaves little margin. The design notes give the runs
behind these figures and the simulator settings that were tried.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: ota, cmfb, tg, phase_gen, bias, trim_dac (leaf cells), integ1..3 and ladder3 |
| `benches/` | ngspice decks and the post scripts and command benches that measure them |
| `invox/` | shared Python: charge equations, noise folding, measurements, trim procedure, table reader |
| `sizing/` | sizing scripts that print each device's size and its reason from the gm/ID and delay tables |
| `tables/` | the ngspice sweeps behind the tables (built into `build/tables/`) |
| `layout/` | the floorplan script of the drawn core and the Magic generator call for its resistor |
| `signoff/` | the configuration, the locked limits, the project's own rows (`parts/`) and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design notes and the drawn core (`layout.md`) |
