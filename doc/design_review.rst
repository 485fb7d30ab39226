Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked cases by hand and with small Python models, so their figures were estimates. A second set of cases came later from a reading of the plan and the specification. Each finding below names the test or run that now covers it. Figures come from ``make signoff`` on the schematic unless stated.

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
     - sparam at tt prints rin_hg_6g_ohm (89.4 ohm across the pins) and S11 at both band edges (-10.1 and -16.8 dB). The loop resonates 1.8 nH of Lg plus Ls at 6 GHz, about 390 fF a side, below the plan's 440 to 500 fF, and Rin is 45 ohm a side, below the plan's 56 to 60 ohm. Both budgets were means to the S11 rows, which hold at every corner with 1.6 dB to spare.
   * - DR-3
     - Under constant overdrive gm follows mobility, about 0.72 to 1.5 times typical, and Rin with it, so S11 fails at a band edge at ss_hot or near 6 GHz at ff_cold.
     - blocking
     - The constant-overdrive mirror stays. The reference is modelled as a bandgap over rppd, and the corners cross transistors against passives.
     - sparam at all four corners: Rin at 6 GHz spans only 87.3 to 91.3 ohm across the pins, because the overlap and Cgd carry much of the gate current. The crossings run is pending (crossings).
   * - DR-4
     - NF - NFmin grows as T/gm and reaches 0.49 to 0.55 dB at ss_hot and 7.5 GHz for gamma of 2/3.
     - risk
     - Cex and Lg chosen from the fitted noise parameters at the input port at tt and ss_hot.
     - noise at ss_hot: nf_excess_max_db 0.27 dB. device at ss_hot: gamma 0.72, delta 2.38, c 0.40j.
   * - DR-5
     - The plan used the drawn length and ignored the 0.45 fF/um overlap, so a Cex could move Zopt away from Zin*.
     - risk
     - The device bench reports intrinsic and overlap capacitance apart and alpha from simulation. Cex is chosen from a sweep with Lg retuned at each value.
     - device at tt and ss_hot (datasheet): overdrive 0.175 V (PSP vgt) and alpha 0.95 at tt, above the plan's 0.10 to 0.15 V and 0.6 to 0.8, with every row held. sweeps/cex.csv, five values from 0 to 216 fF at tt and ss_hot.
   * - DR-6
     - The fit accepts a repeated sweep, a purely resistive set (rank 3) or a four-sweep set with a stale sweep, and reads NF - NFmin 0.16 dB low.
     - blocking
     - Five or more sources with two conductances and susceptance of both signs, rank 4 with a condition bound, residual of 0.1% or less, identical sweeps rejected, each admittance read from its own sweep, and a set where one sweep could hide a 10% error rejected. The bench uses six sources.
     - tests/test_noise_params.py: stale sweep, resistive-only set, repeated sweep, four-sweep set with a stale sweep, each rejected.
   * - DR-7
     - R_B of 5 kohm costs about 0.2 dB of NF.
     - minor
     - R_B is 10.3 kohm of rppd.
     - rb_noise prints rb_share_7g5_pct, 0.71% of the output noise at tt and 0.82% at ss_hot (``signoff sim signoff/saida.toml rb_noise --schematic``). The deck names the feed resistors as the schematic does, so it runs on the schematic only. The drawn feeds extract with the schematic's w and l.
   * - DR-8
     - Switching the shunt steps the output common mode.
     - minor
     - None to the circuit. The datasheet reports the settling.
     - tran prints settle_lg_ns and settle_hg_ns, at most 0.26 ns to within 5 mV on the extracted core.
   * - CM-1
     - The stability row reads only differential S-parameters, in which a common-mode loop through the shared supply inductance cancels.
     - risk
     - The stability bench forms the common-mode two-port from the four-port impedances, with the bench supply's 0.5 nH in place, in both modes, and mu_min is the lowest of both modes and both kinds.
     - stability at every corner, and the configuration's own rows stability_cm_hg and stability_cm_lg: common-mode mu 1.07 at 17.6 GHz (ff_cold) on the extracted core, differential mu 1.16 or more.
   * - CM-2
     - Gain divided by the 50 ohm side of the balun reads 3 dB high, and a model on the same port would agree with the error.
     - blocking
     - Gain is V(out_p, out_n)/V(in_p, in_n) at the IP's pins in every bench, and the model's description carries the same rule.
     - sparam and tran read the pins (measure/sparam.py, measure/tran.py). The model is pending (model).
