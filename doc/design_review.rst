Design review of the channel
============================

The plan was broken against the specification before design work started, and
again by a second reading of the plan and the specification. This table keeps
what held, in our own words: the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Later changes of the
architecture get the same treatment and are added at the end.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Standard PMOS in the pair and tail. At ss_cold and 1.6 V a 4 uA
       pfet_01v8 needs about 1.18 V of V_SG, so the tail has no V_SD left and
       the pair starves.
     - Blocks rows
     - Every PMOS in a V_SG stack is pfet_01v8_lvt, the pair's well is on its
       common source, VCM is 0.65 V and the NMOS load runs below 0.75 V of
       V_GS.
     - headroom bench at every corner at 1.6 V (tail_mv), and the same deck's
       operating-point print of pair_vsg_mv, tail_vsd_mv and tail_margin_mv at
       every corner, ss_cold included.
   * - DR2
     - A floating class-AB control stacks two V_SG and a sink, 1.55 V or more
       at ss_cold on lvt devices, so it breaks at 1.6 V.
     - Blocks rows
     - The push PMOS mirrors a copy of the first stage's diode-side current
       and the pull NMOS is driven by the first-stage output. No branch stacks
       more than one V_GS and one V_SG.
     - headroom deck's print of output_quiescent_ua, push_margin_mv and
       pull_margin_mv at every corner, then the loop and thd rows at ss_cold.
   * - DR3
     - The tail current cannot be read on an extracted OTA, whose devices are
       renumbered, and the supply current mixes in other branches.
     - Blocks a row
     - The tail's source is its own port, vdd_tail, and the headroom bench
       reads it through a 0 V source.
     - headroom deck prints tail_ua from the 0 V source beside tail_id_ua from
       the device and their difference tail_agree_pct (goal: at most 0.1%).
       The device read works on the schematic only; once the OTA is drawn the
       comparison runs with --schematic.
   * - DR4
     - ngspice's default gmin of 1e-12 S across each junction sets the strings
       and the lower corner, and .noise leaves the strings' junction noise
       out.
     - Costs the truth of a figure
     - gmin of 1e-15 in the sign-off configuration, the ac sweep from 1 uHz,
       the p+ perimeter held to at most 10 um a device, and a hand term for the
       strings' junction noise.
     - ac deck reruns the low end at a gmin of 1e-17 and prints f_low_gmin_pct
       (goal: at most 10%) at every corner. The noise deck prints the hand
       term vn_strings_uvrms and adds it in power (see R3 below).
   * - DR5
     - A failed operating point silently becomes a transient one, so a starved
       circuit is linearised and a row with only a maximum passes on a dead
       bias.
     - Hides failures
     - The transient operating point is off in the sign-off configuration.
       Every deck prints idd_ua, sum_offset_mv and out_offset_mv, bounded by
       goals. Transients start from the operating point and the electrode
       offset is a DC source.
     - planted fault no_startup (fails spec:startup) and the goals on every
       run.
   * - DR6
     - C1 written with m shares one mismatch draw, which costs the CMRR about
       a factor of ten.
     - Stretch row
     - C1 is 100 repeated unit instances typed out by circuits/input_cap.py.
     - tests/test_input_cap.py counts 100 units and no m= in any circuit, and
       the cmrr bench runs 30 mismatch samples.
   * - DR7
     - A pass count cannot rank yields near 99%, and the planned CI search
       could not start because K n0 exceeded T.
     - Defeats the search
     - Margin-based yield estimates with their standard errors beside the
       Beta posterior of the pass count, refusal of K n0 > T, a CI search
       with K = 2, n0 = 3, delta = 2 and T = 12.
     - tests/test_ocba.py and tests/test_search.py on a stub with known
       yields, and tests/test_yield_search.py with the real circuit.
   * - DR8
     - The noise table did not close on the standard PMOS pair.
     - Margin
     - An lvt pair of about 300 um2 a side and a noise gain of at most 1.08.
     - noise bench at every corner with the per-device contributions printed.
   * - DR9
     - A fixed input gives 0.94 to 1.06 Vpp across the gain band, so THD is
       read low.
     - Margin
     - The thd deck measures the gain at the tone first and scales its drive
       for 1.00 Vpp.
     - thd bench prints vout_vpp (goal: within 1% of 1.00 Vpp) at every
       corner.
   * - DR10
     - Two of the plan's numbers disagreed (noise gain against C_in + C_par,
       and the string floor against the 1 Hz target).
     - Minor
     - C_in + C_par of at most 1.5 pF and a string floor of 0.91 TOhm.
     - ac bench at ff_hot.
