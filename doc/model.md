# Real-number model

The model in `model/` is the ladder as three integrators that each update once a clock period by
their charge equation, the same equations as `invox/charge.py`. Integrators 1 and 3 transfer in phase 1
(clk high) and integrator 2 in phase 2. Each OTA has a finite DC gain, an input offset and single-pole
settling, so the output of a transfer misses its settled value by exp(-t_s 2 pi GBW beta) of the step,
with beta the feedback factor of that transfer phase. The two zero-forming capacitors couple V1 and V3
within phase 1, and the model solves that pair exactly, as charge.py does. It runs in Icarus
(`iverilog -g2012`), where the model bench's 65 tones (124,000 clock periods) take 4.7 s.

With charge.py's capacitors and ideal OTAs the model agrees with charge.py to 6e-11 dB over the model
bench's 65 tones, and with a gain of 1000 on every OTA to 4e-15 dB at 1 and 3.4 kHz (one run outside
the tests). `tests/test_model.py` holds both to 0.001 dB at 1 and 3.4 kHz.

## Interface

`ladder3_model` is the top module, and a logic bench can instantiate it directly.

| Port | Type | Description |
|---|---|---|
| clk | input logic | 128 kHz clock, phase 1 while high |
| int_rst | input logic | shorts every integrating capacitor while high, so each output sits on its OTA's offset |
| trim | input logic [4:0] | offset-binary trim code, 16 is mid-scale |
| vin | input real | differential input in volts, sampled at the end of phase 1 |
| vout | output real | V3 in differential volts, updated at the end of phase 1 and held for a period |

The parameters come from a text file named by `+ladder_params=FILE`, read at time 0, one `name value`
a line in SI units, with `#` starting a comment. Every name below must appear exactly once. A missing
file or a missing, repeated, unknown or garbled entry stops the run through `$fatal`, so vvp exits
with 1. Capacitors are one side's value in farads.

| Parameter | Meaning |
|---|---|
| ci1, ci2, ci3 | integrating capacitors |
| cz1, cz3 | zero-forming capacitors into integrators 1 and 3 |
| cin, ct1, c21 | integrator 1's input, termination (delay-free) and V2 branches |
| c12, c32 | integrator 2's V1 and V3 branches |
| c23, ct3 | integrator 3's V2 and termination (delayed) branches |
| csum1..3 | parasitic capacitance of each summing node |
| ctop1..3 | parasitic capacitance of each set of shared top plates |
| cgate1..3 | input capacitance of each OTA |
| gain1..3, gbw1..3 | DC gain (V/V) and unity-gain frequency (Hz) of each OTA |
| offset1..3 | input offset of each OTA (V), in series with its non-inverting input |
| settle_time | length of a transfer (s) |
| trim_step | change of V3 per trim code (V), applied as an offset of OTA 3 |

## How the benches feed it

`invox/model.py` builds the parameters for the netlist that the transistor benches simulate.
integ1 and integ3 are read from their cell files and integ2 from its extraction in the sign-off
netlist. Each MIM counts as ca (w + dw)(l + dw), with ca and dw read from the kit's parameter file
that the corner's header includes, so ss_cold and ff_hot move every capacitor. Wire capacitors count
as well. A capacitor between the summing node or the top plates and a signal net belongs to the
branch that drives that net, and one to the same net of the other side is subtracted, because it
carries the opposite signal. For example integ2's 4.65 fF and 6.29 fF from sp and top_p to v2p add to
CI2. The rest of what sits on sp and top_p becomes csum and ctop. Those enter only through the OTA
gain and beta, so they are summed plainly. Where the two sides of a capacitor differ, the model takes
their mean (at most 1.36 fF apart in the extracted integ2, and equal in the schematic cells).

The OTA figures come from the model bench's own deck (`model_ota.sp` in the run folder), which holds
three schematic OTAs open loop, as `benches/ota.sp` does, each loaded as in its own transfer phase.
The feedback capacitor is CI plus integrator 1's termination, and the virtual ground carries every
other capacitor of the summing node. The output carries its wire load plus the far zero-forming
capacitor, and integrator 3's output also drives the 2 pF of the next stage. integ2's OTA is taken
from the schematic here, because the extraction is flat. The gate capacitance is cgg of one input
device at the operating point. The settling time is half a period less two non-overlap gaps of 100 ns,
the most that the gap row allows. At every corner the settling residue comes out under 1e-15, so
settling does not move any figure.

## Benches

| Bench | What it does | CPU at one corner |
|---|---|---|
| model | reads the capacitors, runs the OTA deck, then the model at every 50 Hz from 300 to 3400 Hz plus 1 and 12 kHz | 7.9 to 8.4 s |
| passband (`benches/model_check.py`) | the same model at 1 kHz, and the 2 ms two-tone transistor record of `benches/passband.sp` through the sign-off header and netlist, from which it also reads the gain, THD and 12 kHz attenuation of the transistor rows | 146 s at tt (`signoff sim signoff/ladder.toml passband --corner tt` at 644b6a6, beside integ2's sign-off run) |

Each tone settles for 512 periods from a reset start before a window of whole periods of the tone and
the clock. The gain is the ratio of the DFTs of the output and input samples, and the ripple is the
largest minus the smallest gain. The model check instead takes the model's V3 as the circuit gives
it, held for a whole period, and measures it over the same 1 to 2 ms window as `benches/tone.py` does
for the transistors. The model is linear, so its run leaves out the record's 12 kHz tone, which
finishes whole periods in the window and does not reach the 1 kHz bin.

## Results

Figures from `signoff sim signoff/ladder.toml model --corner CORNER` and `... model_check --corner tt`
at commit c5d80ce, when the model check ran a passband record of its own (it now runs inside the
passband bench). The model's capacitors are integ1 and integ3 from their schematics and integ2
from its extraction, and the OTA figures come from schematic OTAs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband ripple, 0.3 to 3.4 kHz (model, limit 0.3 dB) | 0.1740 dB | 0.1748 dB | 0.1736 dB |
| Gain at 1 kHz (model) | 0.0016 dB | 0.0057 dB | -0.0035 dB |
| Attenuation at 12 kHz (model) | 31.339 dB | 31.326 dB | 31.353 dB |
| OTA DC gain, GBW of OTA 1 (schematic) | 77.62 dB, 2.56 MHz | 77.29 dB, 3.29 MHz | 75.92 dB, 2.35 MHz |
| Model minus transistors at 1 kHz (limit 0.1 dB) | 0.0035 dB | not run | not run |

In the model check at tt the model gives 0.0007 dB with its hold and the transistors -0.0028 dB.
The planted fault `tests/faults/integ1_zero_small.patch` sizes integ1's zero-forming capacitors for
0.119 of Cu instead of 0.119 of CI1. On a patched copy the model bench gives 0.6612, 0.6611 and
0.6621 dB of ripple at tt, ss_cold and ff_hot.

## The fifth-order variant

`ladder5_model` is the Chebyshev variant on the same `integrator` module, with the ports of
`ladder3_model` and vout as V5. Integrators 1, 3 and 5 transfer in phase 1 and integrators 2 and 4 in
phase 2. There are no zero-forming capacitors, so every integrator settles on its own. V1's
termination is delay-free and joins CI1 in the feedback, and V5's is delayed, so it carries V5 from
before the update. The trim acts as an offset of OTA 5, scaled so that a code moves V5 by trim_step
at DC. `ladder5_tones` is the tone testbench, and a tone of 0 Hz there is a constant input.

Its parameter file has these names, every one exactly once, under the same rules as above.

| Parameter | Meaning |
|---|---|
| ci1..5 | integrating capacitors |
| cin, ct1, c21 | integrator 1's input, termination (delay-free) and V2 branches |
| c12, c32 | integrator 2's V1 and V3 branches |
| c23, c43 | integrator 3's V2 and V4 branches |
| c34, c54 | integrator 4's V3 and V5 branches |
| c45, ct5 | integrator 5's V4 and termination (delayed) branches |
| csum1..5, ctop1..5, cgate1..5 | summing node, top plate and OTA input capacitance of each integrator |
| gain1..5, gbw1..5, offset1..5 | the OTAs, as above |
| settle_time, trim_step | as above, with trim_step the change of V5 per code |

`invox/model5.py` reads every integrator from its cell file, because the variant has no drawn cell
and the sign-off netlist holds only the leaf cells. c5i24 is read once under integrator 2's names
and again as integrator 4 (CI4, C34 and C54). The OTA deck holds five OTAs on bias5, loaded as above,
with the 2 pF of the next stage on V5. Every coupling samples its source in the source's hold phase,
so no output carries a branch in its own transfer phase. Each tone settles for 1024 periods, 29 time
constants of the slowest pole pair (278 us), so that the 80 dB points near 20 kHz are clear of the start.

The benches take the argument cheb5. `python3 benches/model.py cheb5` prints ripple_db,
model_gain_1k_db and model_atten_8k_db and writes `model_response.csv` to the run folder, with
frequency_hz, gain_db (sampled V5) and held_gain_db (V5 held for a period) at DC, every 250 Hz to
20 kHz and the passband tones. `python3 benches/model_check.py cheb5` runs `benches/cheb5/passband.sp`
and compares its 1 kHz gain with the model's held V5, both over 128 periods from 212 periods after
their release. The deck's 8 kHz tone is left out of the model, which is linear, since both tones
finish whole periods in the window. In `signoff/cheb5.toml` this command is the passband bench, so that one
transistor run a corner gives the gain, the 8 kHz attenuation and the model's error.

With charge5's capacitors and ideal OTAs the model agrees with the charge equations to 1e-10 dB at
1, 3.4 and 8 kHz, and gives 0.1165 dB of ripple (0.1257 dB at an OTA gain of 1000).
`tests/test_model5.py` holds it to 0.001 dB.

Figures from `signoff sim` of a scratch configuration that includes `signoff/cheb5.toml` and adds the
two benches (`model` on ota, cmfb, bias5 and tg, `model_check` on every leaf cell), at commit af20747.
The capacitors come from the c5i schematics and the OTA figures from schematic OTAs.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Passband ripple, 0.3 to 3.4 kHz (model, limit 0.15 dB) | 0.1124 dB | 0.1121 dB | 0.1117 dB |
| Gain at 1 kHz (model) | -0.0044 dB | 0.0002 dB | -0.0107 dB |
| Attenuation at 8 kHz (model) | 42.318 dB | 42.321 dB | 42.317 dB |
| OTA DC gain, GBW of OTA 5 (schematic) | 77.62 dB, 2.56 MHz | 77.29 dB, 3.32 MHz | 75.92 dB, 2.34 MHz |
| Model minus transistors at 1 kHz (limit 0.1 dB) | 0.0064 dB | 0.0053 dB (CI run of 834aa32) | 0.0079 dB (CI run of 834aa32) |
| CPU of the model bench | 17 s | 14 s | 18 s |

In the model check at tt the model gives -0.0053 dB with its hold and the transistors -0.0117 dB, in
328 CPU s on a shared machine. The planted fault `tests/faults/c5i3_unit_missing.patch` leaves one
unit out of CI3 on each side. On a patched copy the model bench gives 0.2316, 0.2317 and 0.2308 dB
of ripple at tt, ss_cold and ff_hot, against 0.234 dB from the charge equations.

## What the model leaves out

The model is linear and noiseless. It has no slewing, charge injection, clock feedthrough, switch
resistance or supply. The capacitors carry no mismatch, even in a run that draws it. A trim code
change acts from the next transfer on, as if the new offset had always been there, so the output
reaches the right level but the transient of the step is not modelled.
