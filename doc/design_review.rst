Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked cases by hand and with small Python models, so their figures were estimates. A second set of cases came later from a reading of the plan and the specification. Each finding below names the test or run that now covers it. Figures come from the sign-off in ``.ci/run`` unless stated. Up to the review of the drawn core they were taken with the input pair, gain switch and bias mirror extracted and the tuned load and cascode bias as schematics. The power-down review's figures come from the whole LNA with all five blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - DR-1
     - An NMOS switch at the outputs (about 60 mV below vdd) never turns on at 1.08 V, and a PMOS on the wrong drive cuts high gain to about 6.5 dB.
     - blocking
     - PMOS between the two rppd halves, n-well at vdd, gated by one inverter of low_gain. The drawn switch is 240 um between two 7.5 um halves, so its on-resistance is 13.0 ohm, 13.9% of the shunt, at ss_hot.
     - sparam and tran in both modes at every corner. The gain switch's own configuration (signoff/gain_switch.toml) holds the switch's share of the low-gain shunt to 15% at tt, ss_hot and ff_cold on the extracted switch, with its gate driven to within 5 uV of ground: 8.9, 13.0 and 5.8 ohm, 9.2, 13.9 and 5.8%. The switch_polarity fault drops the inverter.
   * - DR-2
     - A blocking cap and Cgd left out of the input loop push S11 at 4.5 GHz to -7.2 dB at tt.
     - blocking
     - No on-chip blocking cap, DC-coupled inputs behind a DC-floating balun. Lg was set on the whole loop, Cgd and the coil loss included, from the sparam bench.
     - sparam at tt prints rin_hg_6g_ohm (65.6 ohm across the pins) and S11 at both band edges (-9.2 and -13.1 dB). Rin is 33 ohm a side, below the plan's 56 to 60 ohm, because the drawn pair's source wiring and the Ls that the band-edge gain allows hold it there. The budget was a means to the S11 rows, which hold at every corner with 1.0 dB to spare.
   * - DR-3
     - Under constant overdrive gm follows mobility, about 0.72 to 1.5 times typical, and Rin with it, so S11 fails at a band edge at ss_hot or near 6 GHz at ff_cold.
     - blocking
     - The constant-overdrive mirror stays. The reference is modelled as a bandgap over rppd, and the corners cross transistors against passives.
     - sparam at all four corners: Rin at 6 GHz spans only 64.7 to 66.4 ohm across the pins, because the overlap and Cgd carry much of the gate current. The crossings run (``make crossings``, sweeps/crossings.csv) adds seven crossings of process, temperature, supply and the passive corners, and every binding row holds at each. The worst in gain and NF is ss_hot with wcs passives (lowest in-band gain 11.07 dB, NF 4.08 dB), and the worst S11 is -8.99 dB (ff at 1.08 V and 85 C, bcs passives).
   * - DR-4
     - NF - NFmin grows as T/gm and reaches 0.49 to 0.55 dB at ss_hot and 7.5 GHz for gamma of 2/3.
     - risk
     - Cex and Lg chosen from the fitted noise parameters at the input port at tt and ss_hot.
     - noise at ss_hot: nf_excess_max_db 0.31 dB; the crossings' largest is 0.37 dB (ff, 1.08 V, 85 C, wcs passives). device at ss_hot, biased at the circuit's operating point: gamma 0.73, delta 2.51, c 0.39j.
   * - DR-5
     - The plan used the drawn length and ignored the 0.45 fF/um overlap, so a Cex could move Zopt away from Zin*.
     - risk
     - The device bench reports intrinsic and overlap capacitance apart and alpha from simulation. Cex is chosen from a sweep with Lg retuned at each value.
     - device at tt and ss_hot (datasheet), biased at the extracted circuit's operating point: overdrive 0.160 V (PSP vgt) and alpha 0.95 at tt, above the plan's 0.10 to 0.15 V and 0.6 to 0.8, with every row held. sweeps/cex.csv, three Cex values and three Ls values on the extracted pair at tt and ss_hot.
   * - DR-6
     - The fit accepts a repeated sweep, a purely resistive set (rank 3) or a four-sweep set with a stale sweep, and reads NF - NFmin 0.16 dB low.
     - blocking
     - Five or more sources with two conductances and susceptance of both signs, rank 4 with a condition bound, residual of 0.1% or less, identical sweeps rejected, each admittance read from its own sweep, and a set where one sweep could hide a 10% error rejected. The bench uses six sources.
     - tests/test_noise_params.py: stale sweep, resistive-only set, repeated sweep, four-sweep set with a stale sweep, each rejected.
   * - DR-7
     - R_B of 5 kohm costs about 0.2 dB of NF.
     - minor
     - R_B is 10.3 kohm of rppd.
     - rb_noise prints rb_share_7g5_pct, 0.76% of the output noise at tt and 0.80% at ss_hot, with the source at the circuit temperature (``signoff sim signoff/saida.toml rb_noise --schematic``). The deck names the feed resistors as the schematic does, so it runs on the schematic only. The drawn feeds extract with the schematic's w and l.
   * - DR-8
     - Switching the shunt steps the output common mode.
     - minor
     - None to the circuit. The datasheet reports the settling.
     - tran prints settle_lg_ns and settle_hg_ns, at most 0.26 ns to within 5 mV on the extracted core.
   * - CM-1
     - The stability row reads only differential S-parameters, in which a common-mode loop through the shared supply inductance cancels.
     - risk
     - The stability bench forms the common-mode two-port from the four-port impedances, with the bench supply's 0.5 nH in place, in both modes, and mu_min is the lowest of both modes and both kinds.
     - stability at every corner, and the configuration's own rows stability_cm_hg and stability_cm_lg: common-mode mu 1.064 at 17.9 GHz (ff_cold) on the extracted core, differential mu 1.15 or more.
   * - CM-2
     - Gain divided by the 50 ohm side of the balun reads 3 dB high, and a model on the same port would agree with the error.
     - blocking
     - Gain is V(out_p, out_n)/V(in_p, in_n) at the IP's pins in every bench, and the model's description carries the same rule.
     - sparam and tran read the pins (measure/sparam.py, measure/tran.py), and so do the model bench's Norton pair and its AC comparison (model/characterise.py).
   * - FC-1
     - Cex of one side tied to vss or to the drain moves no row past its limit (in-band S11 -8.1 dB at ss_hot at worst), so a fault planted there could never be caught.
     - blocking for the faults check
     - The circuit fault on the input side is the gate feeds taken from the replica's gate instead of the lifted node, a slip of one node in the bias mirror's schematic and layout together.
     - The feeds_from_replica fault in signoff/saida.toml, caught on spec:gain_hg_band by the sign-off's faults check. In a patched copy at tt the lowest in-band gain fell to 7.7 dB and S11 to -7.6 dB.
   * - FC-2
     - Cex was chosen where Re(Zopt) met Re(Zin) at 89 ohm, while the source is 100 ohm, and layout adds gate capacitance that moves the balance.
     - risk to the headline
     - Cex and Ls chosen again on the extracted pair, with Lg retuned at each point. The drawn pair adds 69 fF of wiring between each gate and its own source, so the cap itself went from 9.5 to 6.4 um. More Ls raises Rin but costs band-edge gain, which binds first, so Ls stays 0.5 nH.
     - sweeps/cex.csv (``make cex-sweep``): Cex of 5.4, 6.4 and 7.4 um, Ls of 0.45, 0.5 and 0.55 nH, at tt and ss_hot, from the extraction. With Lg retuned for a real Zin at 6 GHz and Ls at 0.5 nH, going from 5.4 to 7.4 um raises NF at ss_hot from 3.69 to 3.82 dB and moves the worst in-band S11 only from -8.83 to -8.87 dB, since the drawn wiring already adds as much gate-source capacitance as the cap. Ls from 0.45 to 0.55 nH moves S11 from -8.2 to -9.4 dB and costs 0.9 dB of band-edge gain (sweep rerun on the redrawn pair and today's load). We kept 6.4 um, which holds the total added gate-source capacitance (cap and wiring, about 130 fF) near the 135 fF found on the schematic. After the redraw of the drawn core, Ls is 0.47 nH and Lg 1.26 nH, which puts the resonance toward the 4.5 GHz edge: S11 is -9.03 dB at ss_hot, 1.03 dB inside the limit.
   * - FC-3
     - The kit's rfnmos model (40 ohm of gate resistance per device) would drop the gain at 6 GHz to 11.5 dB and raise NF to 6.6 dB.
     - blocking if drawn so
     - The input devices and cascodes are drawn with the plain nmos PCell.
     - The extracted netlists of all three blocks were searched once for this review: no MOS carries rfmode (so every one takes the default, 0). Every extracted row in signoff/saida.toml.
   * - FC-4
     - The input device's gate resistance was in no view.
     - minor, found larger
     - The RF blocks (input pair and gain switch) are extracted with wire resistance in the sign-off. Magic's extraction stops at the poly contacts, so the fingers' own poly (0.24 ohm a device) stands as a stated element in cells/saida.sp. The first redrawn pair's wiring was about 4.5 ohm at each gate and 3.5 ohm at each source, and the pair was redrawn again for resistance (doc/failures.rst).
     - Every row of the sign-off, where NF at tt is 3.09 dB with wire resistance on the redrawn, retuned core (3.25 dB before the redraw). On the 317 K source that the noise benches used until then (doc/failures.rst) the final pair read 3.05 dB with wire resistance against 2.87 dB from capacitance only.
   * - FC-5
     - The noise fit rejected a valid set whose two sources lie on one noise circle.
     - moderate
     - A repeat is judged on the raw noise densities, which a stale sweep copies, not on F.
     - tests/test_noise_params.py: test_two_sources_on_one_noise_circle is accepted and fitted exactly; test_repeated_noise_data still rejects.
   * - FC-6
     - The stability row's minimum sat at the end of its 0.1 to 20 GHz sweep.
     - minor
     - The bench sweeps to 100 GHz; the locked row keeps 0.1 to 20 GHz and the bench also prints the lowest mu to 100 GHz and its frequency.
     - stability at every corner on the extracted core: mu_min 1.07 to 1.09 at 16.4 to 17.6 GHz, inside the sweep, and mu_wide_min 1.027 at 100 GHz, where the ideal coils' fixed series loss leaves the network nearly lossless.
   * - FC-7
     - The datasheet named plots that were not committed.
     - minor
     - The plots are committed with their generators, doc/plots.py for the curves and doc/layout_plots.py for the layouts, and requirements.txt lists matplotlib, which doc/plots.py imports.
     - doc/img: noise, sparam, tran and the model's compression against the transistors' tone levels from the sign-off run on the extracted core, and one picture of each drawn block, all named in the datasheet.
   * - FC-8
     - A circuit fault planted in a drawn block's schematic alone never reaches the simulated netlist.
     - blocking for the faults check
     - Each circuit fault in a drawn block patches its schematic and its layout script together, and its build step redraws the block. The layout fault sits in the input pair's own configuration, which runs LVS.
     - The sign-off's faults check: feeds_from_replica (spec:gain_hg_band) and switch_polarity (spec:gain_hg_6g) in signoff/saida.toml, centroid_swap (lvs) in signoff/input_pair.toml, each caught. In its own copy each patched block still matched its patched schematic.
   * - FC-9
     - Extraction simulates each finger as its own device with pre_layout=0, which moves Cgd onto the tank and put the band-edge gain at its limit.
     - blocking after extraction
     - Retuned first on a finger-by-finger stand-in (sweeps/standin.py), then on the extracted core: cascode 204 um, Lload 1.05 nH, Lg 1.35 nH, de-Q 2.5 kohm, shunt halves 7.5 um and a 240 um switch.
     - sweeps/standin.csv (``make standin``) and every row of the sign-off on the extracted core. The stand-in of the first cut gave 11.6 dB lowest in-band gain at ss_hot and 12.7 dB after the first retune. With today's passives it gives 10.7 dB against 11.6 dB extracted, because Lg is now tuned with the 69 fF of drawn gate-source wiring that the stand-in lacks.
   * - FC-10
     - A model split into the input pair's transconductance and the load blocks alone reads about 4 dB low.
     - blocking for model_gain
     - A Norton pair on the whole IP (the outputs shorted for Gm, a current into the outputs in each mode with the input terminated for Z), each fitted over the band with one zero and two poles, and compared with a whole-circuit AC gain at 6 GHz from the same bench, which the parameters never read.
     - The model bench in the sign-off: gain_error_db 0.13, 0.05, 0.16 and 0.20 dB at tt, ss_hot, ss_cold and ff_cold (limit 0.5), and the model's own high-gain gain, 17.2 dB or more, held to 13 dB by the row model_gain_hg, which the switch_polarity_model fault fails.

Review of the drawn core
------------------------

The drawn core was read again with its layout scripts, the extracted netlists and the operating points of the extracted circuit at tt, and each finding was tested by a short run on a copy or a measurement on the drawn GDS. A later reading of the planned rule fixes added PD-3 and PD-4. The kit's current densities are those of the SG13G2 Process Specification, section Maximum Current Densities (105 C).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - RV-1
     - Each side's whole drain current (6.5 mA at tt, up to 7.2 mA at ff_cold) flowed in a 2 um Metal4 out bus, 3.5 mA/um against the kit's 2 mA/um. The sign-off checks no current density.
     - breaks the kit's rule
     - The out buses are TopMetal1, 2 um wide, and each stub lands on a Metal3 to Metal5 stack with two TopVia1 cuts. The out bars are tripled on Metal3, so that their Metal1 share beside the stub stays within 1 mA/um. A current-density bench of our own (measure/current_density.py) reads each path's width or cut count from the GDS at the cut lines that the layout scripts record, and its current from the extracted circuit at the corner.
     - Own row em_ratio at every corner (signoff/saida.toml). The worst path is an inner drain strip of the cascode, the PCell's own 0.16 um Metal1, at 0.88 of its allowance at ff_cold. The out bus runs at 0.24.
   * - RV-2
     - N+ in the cascode band of the input pair lay up to 21.8 um from the ring, its only tie. The kit's LU.b check flags an N+ area only when none of it touches the grown tie region, so the block passed the sign-off's DRC.
     - breaks the specification's rule
     - A ptap strip on the centre line, under the out buses and tied to the ring. A rule script of our own (layout/rules.py) measures the LU.b distance and the wide-metal spacing on every drawn block.
     - Own rows lu_b_max_um and wide_space_violations in each drawn block's configuration: 10.67, 1.60 and 2.98 um for the input pair, gain switch and bias mirror, and no wide-metal violation. The script found two M1.e places in the input pair that the kit's deck misses (0.18 um between the drain bar and a cascode dummy's tie over 1.4 um); the dummies' Metal1 now ends 0.26 um from the bar. tests/test_rules.py.
   * - RV-3
     - The gain switch's drawing was one-sided: the drive line coupled 16.8 fF to half_n and 5.9 fF to half_p, and vdd and vss were as uneven. Without mismatch the supply-to-output gain at tt was -59.5 dB at 2 GHz against -81.5 dB with the schematic switch, and the model held its supply path flat at the 10 MHz figure.
     - false claim, model error
     - The switch is redrawn as a mirror image about the line between its halves: two 60-finger units, with the drive line, the n-well tie and both supply straps on that line. The model's differential supply path is a fitted biquad over 10 MHz to 2 GHz.
     - Own row coupling_balance in signoff/gain_switch.toml: the couplings from drive, vdd and vss to the two halves agree within 1.1%. Own row psr_nominal runs the supply deck without mismatch at every corner. The mirrored switch took it from -59.5 to -80.8 dB at tt with the earlier input pair. On the redrawn input pair it is -70.4 dB, set by unequal couplings from each TopMetal1 out bus to its own gate lane (2.44 against 2.80 fF), and the worst mismatch sample (-62.1 dB at tt) is set by mismatch. Own row model_supply holds the model's supply gain at 2 GHz to 3 dB of the transistors' (0.94 dB at worst).
   * - RV-4
     - The device bench set its own bias and ran the input device at 7.90 mA where the extracted circuit carries 6.52 mA.
     - false datasheet table
     - The device bench (measure/device_bias.py) runs the whole extracted circuit first, reads the terminal voltages of all 150 extracted fingers of the input device from that run, and biases the sized device at their mean VGS, VDS and VSB. Read at the input pair's ports instead, the bias left the device 2.1 to 2.65% above the circuit (doc/failures.rst).
     - Own row device_current at every corner: the device's current is within 0.001% of the circuit's current in Ls. tests/test_device_bias.py.
   * - RV-5
     - The drawn core added 45 fF to each output and 61 fF to each gate, against 25 and 15 fF, and left the lowest in-band gain at ss_hot at 11.3 dB against a budget of 11.5 dB.
     - thin margins
     - The redraw for RV-1 raised the output's wiring to 53 fF (PD-4), and the mirrored switch costs about 0.15 dB more. We retuned on the extracted core: Lg 1.26 nH, Ls 0.47 nH, Lload 1.05 nH and a de-Q resistor of 5.2 kohm.
     - sparam and noise at every corner: lowest in-band gain 11.63 dB at ss_hot, NF - NFmin 0.31 dB at ss_hot. The wiring capacitance at each gate (62 fF to other nets) and output (53 fF) is stated in the datasheet.
   * - PD-3
     - A rule script that read N+ from the nSD layer would print nothing on the kit's nmos PCell, which draws no nSD, and one that failed on an absent layer would fail every block.
     - blocks the rule rows
     - N+ is Activ outside pSD and nSD:block, and a tie is Activ inside pSD outside NWell, as the kit derives them. An absent layer is an empty result, and only a missing or unreadable GDS fails.
     - tests/test_rules.py places the kit's nmos PCell with no tie (the script fails) and at a known distance from a ptap1 (the script reports that distance), and a resistor with no Activ (0).
   * - PD-4
     - TopMetal1 lies higher than Metal4 but is wider and thicker, so the out buses would not lower the output's capacitance.
     - risks a row
     - TopMetal1 is chosen for current density only. The band-edge gain is recovered by the retune in RV-5.
     - The extraction gives 53 fF of wiring on each output, 8 fF more than the Metal4 bus, mostly between the two facing TopMetal1 buses and to the near gate lane. The gain rows at every corner.

Review of the power-down mode
-----------------------------

The plan for the power-down mode was read before it was built, with hand estimates from the kit's model cards. The findings below were then settled on the circuit as built: the bias mirror with its power-down switch and inverter drawn and extracted, and the whole LNA run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - PD-1
     - With enable low each input device has about 1 V across it, and its leakage is highest for fast process at 85 C and 1.32 V, which no corner of the sign-off holds. The plan named ss_hot as the worst case.
     - risks a row
     - The off-current row runs every corner at -40 and 85 C and at 1.08 and 1.32 V. The switch is sized at ss_hot and 1.08 V, where its resistance is highest (10 um, 92 ohm, 11 mV at 120 uA). The current is read in the IP's own vdd pin, with the reference copy on a supply of its own. The cascode gate is not pulled down, because the margin is wide (see the test column).
     - Own row i_off at every corner and extreme (power_off bench). The worst is 1.33 uA at ff_cold's process at 85 C and 1.32 V, against 10 uA, so fast and hot is the worst case as found. At ss_hot's process it is 0.03 uA.
   * - PD-2
     - With the switch on the replica's gate instead of the lifted node, the input gates sit at I_ref (R_OD + R_switch), still below threshold, so the off current alone would pass the slip at most corners.
     - blocks the fault check
     - The power_off bench also reads both input gate voltages with enable low, an own row of 50 mV or less.
     - Own row v_gate_off at every corner and extreme: 10.1 mV at worst (ss_hot, 85 C, 1.08 V). The planted fault switch_on_replica (schematic and layout patched together, GDS rebuilt) fails it at all 16 points, 140 to 146 mV. In the same patched copy the off current exceeds 10 uA only at ff_cold's process at 85 C (27.5 uA) and stays at 6.4 uA or less elsewhere, as the review expected.
   * - PD-5
     - A wake run with a 6 GHz tone needs steps of a few ps, over 10 minutes a corner on the extracted circuit, and the model bench would need the same run.
     - risks the CI time
     - The wake bench runs the bias alone with a coarse step and reads when both input drain currents stay within 10% of their final value. The tone runs at tt and ss_cold are a make target outside CI, and the model bench runs its own short bias transient.
     - Own row t_wake at every corner: 42.8 ns at tt and 51.4 ns at ss_cold at worst. The tone runs (``make wake-tone``, sweeps/wake_tone.csv) put the gain within 1 dB at 32.0 and 38.9 ns, so the bench's figure is the later of the two. Each tone run took about 19 minutes of ngspice, about 9 s a simulated ns rather than the 5.5 s estimated. The model bench's own wake transient adds about 18 s of CPU a corner. CI's time on a fresh clone is stated with each landing.

Review of the core within the kit's rules
-----------------------------------------

The landing of the kit-rules work was read at a design review: the sign-off configurations, the pending list, the layout scripts and pictures, the current paths that the input pair records, the device and supply benches and the netlists. The findings below were settled on the assembled core, with figures from ``signoff run`` on each configuration unless stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - KR-1
     - Each TopMetal1 out bus of the input pair faced its own side's gate lane over a different length (2.44 fF from out_p to gate_p, 2.80 fF from out_n to gate_n), so the supply rejection without mismatch read -70.4 dB at tt where the drawing's symmetry allows about -85 dB.
     - minor
     - The pair's gate lanes run from their join through the whole row on both sides, the drain lanes and out buses have one extent, which also covers every far drain tap's Metal5 jump, and the cascode line has a join at both ends. A coupling row on the pair's own configuration compares every extracted coupling of 0.5 fF or more from a side net with its image's (measure/couplings.py --mirror).
     - Own row coupling_balance in signoff/input_pair.toml: 4.99% at worst (was 113% on the earlier drawing). tests/test_couplings.py holds the mirror reading to known-answer netlists. psr_nominal on the whole core: -73.5 dB at tt and -73.1 dB at worst (ff_cold), against -68.5 and -68.0 dB on the leaves.
   * - KR-2
     - The highest current density, 0.88 of the kit's allowance at ff_cold, sat in the cascode's inner drain strips, the PCell's own 0.16 um Metal1, and the crossings were not run through the bench.
     - minor
     - ``make crossings`` also runs the current-density bench and records em_ratio at each crossing. It read 0.961 at ff_cold with bcs passives, above the 0.95 at which a strap is due, so the cascode's strips are drawn 0.24 um wide over their whole length.
     - The crossings' record (sweeps/crossings.csv): em_ratio 0.82 at worst after the wider strips (ff_cold with bcs passives, a unit's Metal2 out stub). Own row em_ratio at every CI corner.
   * - KR-3
     - The gain switch's own row was judged on a capacitance-only extraction while the whole LNA extracts the switch with resistance.
     - minor
     - signoff/gain_switch.toml extracts with resistance. The share then read 14.52% at ss_hot, within 0.5% of its 15%, so the switch's feeds were widened (Metal4 over both buses and the links, buses 2.4 um high). That cost 0.18 dB of gain at 6 GHz and 0.32 dB at the band edge at ss_hot (doc/failures.rst); the step and band-edge rows hold.
     - Own row switch_share: 14.01% at ss_hot. gain_hg_band 11.02 dB at ss_hot and gain_step 8.88 dB at least (ss_cold) on the whole core.
   * - KR-4
     - measure/device_bias.py and measure/current_density.py imported the deck runner from model/, so the measurement layer depended on the model above it.
     - style
     - write_deck and run_deck moved to measure/decks.py with their own error, and model/ imports them from there.
     - tests/test_decks.py, which also holds that nothing in measure/ imports from model/.
   * - KR-5
     - CI took 16 min on a fresh clone, and the assembled core adds a configuration, a fault and heavier extractions.
     - CI time
     - The new benches measure in their decks or read an extraction (the coupling row reads the sign-off's netlist and simulates nothing). The model bench runs its block decks two at a time within its corner.
     - CI's time on a fresh clone: 17 min 40 s on 8 cores with an empty HOME (commit 364cb34: 648 tests passed, all seven configurations SIGNOFF PASS), stated in the closing note.

Review of the assembled core
----------------------------

The plan's section on the assembled core was read by a fresh reviewer against the landed GDS and extraction. The findings below are settled on the core as drawn by layout/saida_core.py.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - AC-1
     - Each out bus is boxed in on TopMetal1 by its side's gate join and lane; a straight TopMetal1 line up from either out port would short a gate lane, and the only TopMetal1 exit, a channel between the lanes, would cost each output about 20 fF.
     - blocks LVS or risks the band rows
     - Each out line leaves its bus straight up on TopMetal2 through two TopVia2 cuts, and the pins are on TopMetal2. The path records follow the drawn layer and width, and the planted Metal3 line (fault out_line_metal3) lies outside the input pair.
     - LVS of signoff/saida_core.toml matches. The core adds 14.2 fF to out_p and 14.8 fF to out_n beyond the input pair and gain switch (datasheet, Assembled core). em_ratio on the core's own lines is 0.44 at worst (the source exit, ff_cold), and the out_line_metal3 fault fails em_ratio at 5.03 (ff_cold).
   * - AC-2
     - Labels read from a GDS are no ports in Magic, so ``lef write -hide`` writes obstructions only and the lef check finds no pin.
     - blocks the lef check
     - layout/saida_core_lef.tcl runs ``port makeall`` on the core's top cell before ``lef write -hide``; ``make core`` builds the LEF with the GDS and fails on an empty one, and .ci/run checks for Magic.
     - The lef check of signoff/saida_core.toml (3 of 3). tests/test_core.py holds the LEF's pins to exactly the core's eleven ports.
   * - AC-3
     - The model, device and current-density benches named the leaf blocks, which the sign-off refuses once the core is listed alone, and the device bench looked for ``.subckt input_pair``, which the flat core does not hold.
     - blocks model_gain and four own rows
     - The three benches name saida_core. The device bench finds the input fingers in the flat core by their gate and source pieces (x1/n is x1_n there), and the current-density bench reads the core's GDS with every block's path records moved into its frame plus the core's own lines and via stacks.
     - model_gain, model_gain_hg, model_supply, device_current and em_ratio on the whole core at every CI corner; tests/test_device_bias.py on a small flat core (tests/cases/device_bias/core.sp); the out_line_metal3 fault caught.
   * - AC-4
     - A balance row read per net total misses a one-sided wire, and read per coupling it failed on the landed pair.
     - blocks the new row, or lets a fault pass
     - The row compares each coupling of 0.5 fF or more from a side net with its mirror image, on the input pair after KR-1 and on the whole core. On the core it first read 97.3%; the mirror's vdd strap beside gate_p's lane became a riser to the ring's bottom side, the cascode line got an image on the left, and each out line a pad over the near gate lane (three recorded attempts, doc/failures.rst).
     - Own row coupling_balance in signoff/saida_core.toml: 9.5% (cascode to gate_n 3.61 fF against cascode to gate_p 3.29 fF).
   * - AC-5
     - The datasheet gave iref as 100 uA alone, though every corner figure assumes a reference following 1/R of rppd.
     - documents
     - The datasheet's and README's iref rows state that tracking and its 90 to 112 uA.
     - None, documents only.
