# The drawn core

integ2, the middle integrator, is drawn whole by `layout/integ2.py`, which writes
`build/gds/integ2.gds` (`make gds`). The script places every device and wire by hand. Transistors,
taps and MIM capacitors are drawn by small functions in it, and the OTA's nulling resistor comes from
Magic's own generator (`layout/devices.tcl`, run into `build/magic`). `doc/integ2.png` is drawn from
the GDS by `doc/layout_png.py` (`make picture`).

![integ2](integ2.png)

## Floorplan

The capacitor array sits at the centre and the layout mirrors about its vertical axis, with the p
half on the left and the n half on the right.

| Part | Where | Matching and wiring |
|---|---|---|
| Capacitor array | centre, 6 x 6 units of 22.21 um at a 28.21 um pitch | CI2 is two L-shaped quads a side that cross at the centre, the V1 and V3 branch units sit between them, and each side's units are point-symmetric about the centre. The ring of dummies has both plates on vss |
| CI2 fractions (4.625 um) | above the array, either side of the axis | each beside its own summing node |
| Summing-node switches (xtg, xtc, xrst) | above the array, either side of the axis | they have a terminal on sp or sn, so they sit where the summing nodes leave the array |
| OTA | above the switches | input pair as two islands, tp A tail B tn and its mirror, between dummies; second stage, sinks, Miller capacitors and resistors mirrored |
| Branch switches and CMFB | below the array, on the side of the bottom plates | one bank, the n half drawn mirrored; CMFB capacitors under it |
| Phase, vcm and CMFB lines | the outer sides and the bottom edge | the summing-node switches' phases come up the sides and stop at their gates, away from the centre channel; cmfb and vbcm come down inside vcm, and the still rst_b bus lies beside them above |

The top plates (metal4) are wired in the channels on metal4 and metal5 only. sp and sn run down the
centre channel, each past one unit of each output, and the two lower quads jump the other line on
metal5. The bottom plates (metal3) reach metal2 through a tongue under each unit and are wired on
metal2 and metal1 under the array, where the plates shield them from the top-plate wiring. A top
plate is reached only through small pads at the edge of its capm, because Magic counts metal4 over
the bottom plate as a second capacitor (see the design notes, "Magic counts a MIM capacitor twice").

Every transistor finger is 7 um or more wide where its schematic device is, so that the extracted
devices stay in the kit's width bins that the OTA's ratios were set in. Each NMOS group sits in a
p-tap ring and each n-well has its own n-tap ring.

## Checks

`signoff run signoff/integ2.toml` runs the kit's KLayout deck and Magic's full rules, LVS (Magic and
netgen against `cells/integ2.spice` with the ota, cmfb and tg cells), the extraction, and the
project's rows on the extracted core.

That KLayout deck (sky130A_mr.drc) leaves out the kit's rule licon.15, under which npc must reach
0.1 um past every licon on poly. `python3 -m invox.layout_rules build/gds/integ2.gds` measures it on
the built GDS and fails on any poly licon that npc encloses by less. pytest runs it on every build
(266 poly licons, smallest enclosure 0.100 um on the layout of f993a0d), and integ2's sign-off run
plants `tests/faults/integ2_npc_short.patch`, which draws the npc 0.025 um short on the gate's side,
and requires the check to fail on it.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Cu/CI2 against 1/6.0456 (extracted) | within 0.5% | -0.042% | -0.093% | -0.115% |
| Summing node to V1, V3 or a phase line | at most 1 fF | 0.35 fF (sp to p2e_b) | same netlist | same netlist |
| cmfb or vbcm to a switching phase line | at most 0.5 fF | 0.45 fF (vbcm to p1e_b) | same netlist | same netlist |
| Summing node to own less opposite output | at most 6 fF | 4.28 fF | same netlist | same netlist |
| Difference between the sides of any node | at most 2 fF | 0.91 fF | same netlist | same netlist |

The ratio comes from a 145 us transient of the extracted integ2 with the project's phase_gen and bias
cells, V1 stepped from +100 mV to -100 mV through 100 ohm, and a unit branch of each neighbour on
each output. It takes the V2 change over six transfers of each sign, so the OTA's offset and the
switches' charge cancel. The same bench on the schematic gives +0.019% at tt. The coupling figures
are read from the extraction by `benches/couplings.py`, once for all corners.

The planted fault `tests/faults/integ2_phase_under_sp.patch` runs 20 um of the p2e_b line under sp.
It passes both DRC decks and LVS and takes the summing node to phase coupling to 1.88 fF.

The figures above are from integ2's sign-off run in the clean-clone CI run of f993a0d
(`build/signoff/integ2/`), which read every one of them as the CI runs of 0aa5aa7 and c49ab74 did.
