Design review
=============

The plan was read before design started, against the requirements, for ordinary operation, for limits
and mode changes, and against its budgets. Each finding below has a fix in the plan and a test or run
that covers it. Findings 16 to 18 came from a second reading of the plan and were taken up with the
first whole filter.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both terminations of the same timing act as R z^(+-1/2). Both delay-free gives 0.25 dB of ripple,
       both delayed gives 30.2 dB at 12 kHz.
     - blocks the design (delay-free), 1.2 dB of margin (delayed)
     - integ1's termination is delay-free and integ3's is delayed
     - ``sizing/ladder.py`` prints the three variants and exits non-zero unless the timings are opposite;
       passband and stopband rows
   * - 2
     - Transmission gates of regular-threshold devices near vcm at ss, -40 C, 1.62 V measure 356 kohm.
     - blocks the design
     - every switch is an nfet_01v8_lvt and pfet_01v8_lvt pair, each size under 5 kohm from 0.4 to 1.4 V
     - tg_ron row at every corner; the tg bench at the three crossings, outside CI
   * - 3
     - Phase margin set at the transfer feedback factor (about 0.6) leaves 45 to 55 degrees in hold and
       reset.
     - misses pm_diff
     - compensation sized at reset; the stability deck reports the worst of transfer, hold and reset
     - pm_diff and pm_cm rows
   * - 4
     - .ac and .noise of a frozen switched-capacitor circuit leave virtual grounds and CMFB sense nodes on
       capacitors only.
     - rows print nothing or nonsense
     - a noiseless DC path of 1 Gohm or more at each such node, stated in the deck
     - stability and noise rows print finite figures at every corner
   * - 5
     - Input pair at ss, -40 C leaves 0.2 V for the tail, and regular PMOS loads leave the pair about
       0.2 V of Vds.
     - costs margin, tail in triode
     - one long tail device with Vdsat under 0.12 V, low-threshold loads where the tables ask for them
     - ota_pair_margin and ota_tail_margin rows at every corner
   * - 6
     - Trim correction I/gm1 moves by -22% at -40 C and +19% at 85 C, so a full-scale correction leaves
       5.9 mV.
     - misses offset_trimmed for large offsets
     - per-OTA offset sigma under 1.2 mV from device area
     - offset_trimmed row over 4 samples at 3 corners
   * - 7
     - Offset checked only at each corner's own supply and temperature.
     - misses a row as written
     - the trim command chooses the code at 27 C and 1.8 V and measures at both supply ends at -40 and
       85 C
     - offset_trimmed row
   * - 8
     - psrr at code 16 only hides an uncascoded DAC, which puts about 80 uV of ripple on the output at
       full scale.
     - misses psrr_1k on trimmed parts
     - every trim and bias source whose drain follows vdd is cascoded
     - trim_supply and trim_path_supply rows; psrr_code0 and psrr_code31 rows at every corner
   * - 9
     - A psrr window from 0.5 ms takes about 70 uV of start-up step into the 1 kHz bin.
     - false misses
     - the window starts at 0.8 ms
     - psrr_1k row (window 0.8 to 1.8 ms)
   * - 10
     - A 1% relative start-up band in a 0.6 ms deck is set by the ladder's own 129 us poles.
     - false misses
     - absolute bands (bias 1%, common mode 10 mV, differential 2 mV), a 1.2 ms deck, rst_n held by the
       codec's power-on reset
     - startup row
   * - 11
     - The CPU rate of the whole-filter transient was never measured.
     - blocks landing
     - rate measured on the first filter, trim stepped inside three transients, 4 mismatch samples,
       faults aimed at short benches
     - README performance table; CI wall time printed by ``.ci/run``
   * - 12
     - Settling at a 1 MHz GBW takes 2.64 us against a 2.5 us window, and GBW is lowest hot.
     - costs margin
     - GBW at least 1.2 MHz at ss, 85 C, 1.62 V
     - ota_gbw and ota_gbw_slow_hot rows
   * - 13
     - kT/C budget assumed unity gain from every branch.
     - over-sized capacitors
     - Cu stays 1 pF, and the noise estimate takes every transfer function from the shared charge
       equations
     - noise row
   * - 14
     - One flow "slack" where the rows need setup and hold.
     - misses logic rows
     - the flow bench prints violations, setup_slack_ns and hold_slack_ns
     - logic_route, logic_setup, logic_hold rows, pending until ladder_ctrl exists
   * - 15
     - psrr20k without mismatch reads far above 40 dB for any circuit.
     - a stretch figure without meaning
     - 4 mismatch samples at tt
     - psrr_20k stretch row
   * - 16
     - The trim and psrr runs use codes 16, 0 and 31 only, which a swap of two trim bits leaves unchanged.
     - a part needing a middle code is mistrimmed by 6 mV
     - the trim DAC bench and the trim path bench (bias, DAC and the last OTA in its own loop) step all
       32 codes and bound every step with its sign
     - trim_step_min, trim_step_max, trim_path_step_min and trim_path_step_max rows at every corner; a
       swap of two bits was checked by hand to fail them. The same bench through ladder_ctrl's
       registered pins is pending with the logic
   * - 17
     - Noise and capacitor ratios are never taken from the extracted core, so a layout parasitic on the
       summing node goes unseen.
     - ripple over the limit with every row met
     - integ2's analog configuration will measure its extracted ratios and noise at 85 C and feed both to
       the model's ripple and the noise estimate
     - pending (integ2_layout, integ2_extracted_ratios) until the core is drawn
   * - 18
     - A signed trimmed-offset figure lets a large negative offset pass the 5 mV row.
     - misses the offset row unseen
     - offset_trimmed_mv is the largest absolute offset of the four extremes
     - ``invox.measure.worst_abs``, tested with a negative worst value in both orders; offset_trimmed row

Second round
------------

The plan gained the drawn core, the model, the control logic, the datasheet, the crossings and the
measured CPU cost after the first whole filter landed, and the same kind of reading was done again on
those sections, the cells and benches as they stood, and the sign-off command's help.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A CPU cap of 9,000 s sat below what CI already spent (8,700 to 9,500 s) before the extracted core,
       the model check, the model fault, the logic on kit transistors and the flow were added.
     - blocks the 30-minute CI, about 90 minutes on 2 cores
     - every new item costed, a cap of 10,000 s with the savings taken in the trim holds on ff devices at
       -40 C, the model fault on a seconds-long bench, the configurations run side by side
     - CPU seconds and wall time printed by ``.ci/run``, kept in the README's performance table (9,383 s
       and 26.2 minutes on 8 cores for commit a89c453, once the phase generator's drivers had 0.18 um
       NMOS, which Newton solves in a ninth of the iterations on ff devices at -40 C; 10,206 s and
       29.1 minutes for a repeat with the same simulations, and 10,257 s and 26.9 minutes for 2a1d3ba;
       with the lean trim path of finding 24, 6,668 s and 18.0 minutes for 7c3be7b, under the cap)
   * - 20
     - A V2 wire across a summing node couples under 1 fF, far below the ratio row's 0.5% (30 fF), so a
       layout fault planted that way is never caught, and the summing node's coupling to the opposite
       output was filed with "everything else".
     - the layout fault passes CI, a core drawn to the table can fail its own ratio row
     - one project row for each budgeted coupling read from the extraction, a phase line about 20 um
       along a summing node as the layout fault, and a check of whether Magic counts a MIM's metal4 over
       metal3 overlap twice
     - coupling_inputs, coupling_outputs and coupling_sides rows in the integ2 configuration, the fault
       ``tests/faults/integ2_phase_under_sp.patch`` that coupling_inputs catches, and the design note
       on the MIM counted twice; coupling_cmfb came later, after a phase line beside the CMFB's lines
       moved integ2's output common mode by 66 mV
   * - 21
     - ota, cmfb and tg sit inside integ2's layout while rows that change them were still pending, and the
       circuit fault edited integ2 itself.
     - every whole-filter row fails after a late cell edit, the fault is caught for the wrong reason
     - those rows closed before the OTA was drawn, the circuit fault moved to integ1
     - cm_error, ota_current, startup, pm_diff_fast_cold and pm_cm_fast_cold rows met on the schematic
       before the drawing (commit efc81c4); function_tt with ``tests/faults/integ1_v2_crossed.patch``
   * - 22
     - The trim, noise and model commands write their own decks and would have read integ2's schematic
       through the fixture while reporting the figure as extracted.
     - the extracted noise estimate never made, figures mislabelled
     - integ2 is a listed cell that only the sign-off netlist brings, the fixture no longer includes
       it, and the noise fixture finds a flat OTA's input devices by their gate net
     - noise row on the extracted core, noise_schematic row on the schematic; ``tests/test_noise_bench.py``
       on a flat case; the model and model_check commands read integ2's capacitors from the sign-off
       netlist (``tests/test_model.py`` on a flat extracted case)
   * - 23
     - No run held one process at three temperatures, so a trim transfer curve "at three temperatures"
       would have shown process spread as temperature.
     - a wrong statement in the datasheet
     - a make target runs the trim path on tt devices at -40, 27 and 85 C
     - ``make trim-transfer`` (``sweeps/trim_transfer.toml``), whose data and plot are in the datasheet

Third round
-----------

Once the specification was built, the plan gained a lean trim path for CPU headroom, the output level
at 1% THD and the fifth-order Chebyshev variant on the same cells. One reader who had no part in it
read the specification, the whole plan, the cells, benches, charge equations and design notes, and
checked numbers by hand and on the project's charge equations and tables.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The variant and ladder3 don't fit under 10,000 CPU s together at today's rate: ladder5 needs
       about 37 ms of transient plus start-ups (2,900 to 3,500 s), and a 45-device trim path still
       leaves ladder3 at 6,700 to 8,000 s, 9,600 to 11,500 s in all.
     - breaks the 10,000 CPU s cap
     - a trim path of at most 60 MOSFETs (now 38, with no inverters) and a whole-filter transient at
       most 0.82 of the old one's CPU side by side; the variant's benches set from its first timed
       transient, its trim row and then its psrr samples leaving CI first if the total passes 10,000 s
     - ``make rate`` against 782473d, side by side (0.800 of the old CPU at 7c3be7b); the CPU total
       and each bench's seconds printed by ``.ci/run``. The first ladder5 transient took 228 CPU s
       for 2.73 ms at tt, 83 s per simulated ms against ladder3's 49, so the variant's psrr samples
       (``make cheb5-psrr``) and its trim row (``make cheb5-trim``) run outside CI, each stated in
       ``signoff/pending`` and the datasheet; one two-tone transient a corner serves its gain, 8 kHz
       and model rows, and its power adds the logic alone on transistors to ladder5 with the logic
       cosimulated (design notes, "Fifth-order variant"). The CI runs of 834aa32 and fcb2fd7 took 9,930
       and 9,552 CPU s (cheb5 1,643 and 1,560) with each run on its share of the cores; at -j 8 each
       the same simulations took 12,344 s (582303f)
   * - 25
     - A current-division ladder with bare saturated legs puts the top bit 0.17% high (4.8% of an LSB
       at the 15 to 16 step, 6.9% at ff_hot) against the 1% trim_dnl row, and the common-mode return
       needs its cascodes for trim_cm.
     - misses a row
     - each bit one instance of the 1/16 unit with m = mult = 2^k behind the present cascodes, which
       keeps the unit's width bin and draws the spread of 2^k units
     - trim_dac rows (trim_dnl, trim_cm), trim_path and trim_path_ctrl rows at every corner before the
       cell entered a whole-filter deck; the trim_dac and trim_path benches at the six crossings
       (``doc/crossings.md``); 100 mismatch samples with and without the multiplier in the design
       notes; ``tests/test_trim_dac_cell.py``. The variant takes trim_dac unchanged, so these rows stand
       for it from the ladder run, and its own trimmed offset is read by ``make cheb5-trim``
   * - 26
     - THD at 3 Vpp read on the whole record with harmonics 2 to 5 is diluted by the transfer glitches,
       and a level given only as ain or only as Vpp invites a factor of 2.
     - mislabels a figure
     - ``make swing`` prints each level as ain and as Vpp differential, each output's lowest and
       highest held sample, and THD to the ninth harmonic on the held samples and on the record; the
       dynamic range is quoted only from the measured 1% point
     - ``doc/swing.md`` and the datasheet's plot; ``tests/test_held.py`` on a clipped sine of known
       THD. The held samples themselves needed a fix: at trtol 14 a single time point reads the
       simulator's alternation (design notes, "Held samples read the simulator"). The
       variant has no swing or THD row and no swing run, so no dynamic range is quoted for it, and
       its passband record leaves THD out because the eighth harmonic of 1 kHz falls on its 8 kHz
       tone
   * - 27
     - The variant's slowest pole pair (3.72 kHz, Q 3.25, 278 us) leaves 0.95% of a step ringing in a
       window 0.8 ms after the release.
     - misreads figures
     - the variant's windows and code steps open 212 clock periods (1.656 ms) after the event before
       them. The 1.55 ms of the fix took the envelope of one pole, and the pair's envelope is twice
       that, 0.134% at 1.55 ms, under 0.1% only from 1.631 ms (design notes, "The settling residual
       counted the pole pair once")
     - ``tests/test_charge5.py`` (the envelope under 0.1% at 1.656 ms and 0.134% at 1.55 ms);
       ``make cheb5-psrr`` reads each of its 4 samples at ss_cold with the window at 0.8 ms, 1.55 ms
       and 1.656 ms (``doc/cheb5_psrr.md``: 70.9 against 80.9 dB on sample 1 at 0.8 ms, within
       2.1 dB at 1.55 ms); ``tests/test_tone.py`` on a ring that an early window reads and a late one
       does not; ``tests/test_startup_bench.py`` refuses a start-up record too short for the final
       window
   * - 28
     - Drawing integ1 and integ3 disarms both circuit faults, whose patches edit schematics that
       signoff no longer simulates once the cells have layout keys.
     - blocks the step that draws them
     - that step moves the faults into slips that the drawing script and the schematic carry alike, or
       into a cell that stays a schematic
     - not yet due: integ1 and integ3 are schematics, and the ladder run catches both faults on them

Fourth round
------------

After the variant landed, the plan gained the elliptic core drawn whole (integ1 and integ3), a
power-down mode and a CPU budget scaled to the machine that runs CI. One reader who had no part in
those parts read the specification, the plan, the cells, benches, pending list and design notes and
checked numbers by hand, on the charge equations and on the kit's Liberty files; nothing was
simulated. A second reader then took the work orders for the drawn core and for power-down against
the plan, the locked limits and the sign-off command's documentation. To pay for the drawn core,
ladder3's passband, stopband and model check became one two-tone record a corner, as the variant's
already were, and the locked limits now read the 12 kHz attenuation and the model's error from the
passband bench.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - bias's NMOS diode is the iref pin, so pulling the mirror gates to their rails in power-down
       sinks the codec's 10 uA into a switch, ten times the power-down current row.
     - misses a row on both filters
     - in power-down the macro opens its iref input and the source runs into its compliance; the
       benches feed iref from a compliance-limited PMOS mirror and count the current into the pin
     - not yet due: power-down is not built
   * - 30
     - A wake judged with the 1 kHz tone running never enters the 2 mV band, and even a settled tone
       takes 406 to 609 us through the slowest poles.
     - misreads a row
     - pd is asserted mid-tone and the inputs step to vcm at that edge; the wake is judged on a quiet
       input with the start-up bands
     - not yet due: power-down is not built
   * - 31
     - ``make rate`` read alone does not scale CI, which runs eight simulations at once and slows
       more on a slow machine (2.25 against 1.73), and on 2 cores the share rule leaves the ladder
       1 core.
     - the CPU gate can't be trusted
     - the scale is read under load, one copy of f2a0911's passband at tt on every core; the budget
       is 7,500 s scaled; on few cores the sign-off runs go one after the other
     - ``make rate LOAD=1 BASE=f2a0911`` gives the loaded reading, and the README scales the CI
       run's CPU by it. The sign-off runs still share the cores by the old rule, and the case of 2
       cores stands in ``signoff/pending``
   * - 32
     - Power-down's benches, uncosted, add about 970 s.
     - breaks the CPU budget
     - entry, current windows and the wake go into each filter's existing start-up deck; the offset
       cycle is one short tt bench; about 500 s in all
     - not yet due: power-down is not built
   * - 33
     - Whole-filter rows on the whole extraction with ladder_ctrl as a placed block put its 400 kit
       MOSFETs into every transient, 14,000 to 18,000 s in all.
     - blocks the step that draws the macro
     - LVS and LEF of the whole macro with the logic flat; whole-filter rows on an extraction that
       keeps ladder_ctrl an abstract of ports, cosimulated
     - not yet due: the macro is not drawn
   * - 34
     - The variant's start-up deck cosimulates ladder_ctrl, so a power-down current row in it reads
       no logic current, and kit flops would triple its CPU.
     - breaks the CPU budget
     - current windows in one short kit-logic deck; the wake cosimulated
     - not yet due: power-down is not built
   * - 35
     - One mirror gate left unpulled in bias moves the power-down current by nanoamps only, and a
       fault on a start-up deck reruns about 1,500 s.
     - a fault that can't be caught
     - the planted slip drives the iref series switch with the wrong polarity, caught by a bias-alone
       power-down current row
     - not yet due: power-down is not built
   * - 36
     - A PMOS mirror on vref puts its own reference branch on vref, so vref reads at least 10 uA in
       power-down whatever the macro does.
     - a row that can never be met
     - the mirror's reference branch on a separate source; the row counts the current into iref
     - not yet due: power-down is not built
   * - 37
     - The offset cycle and the logic bench given to the variant would need its trim and two
       212-period settles.
     - breaks the CPU budget
     - the offset cycle and the logic's pd cases in ladder3's configuration alone
     - not yet due: power-down is not built
   * - 38
     - The command benches still take integ1 and integ3 from ``cells/``, so once they are drawn the
       noise row fails or the passband, trim and model simulate load-free schematics.
     - rows judged on the wrong netlist
     - every command bench lists the three integrators and takes them from the sign-off netlist; the
       model reads their capacitors there; the schematic noise estimate takes its loads from a file
       of its bench
     - not yet due: integ1 and integ3 are schematics with their estimated loads
