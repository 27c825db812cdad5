.. ---------------------------------------------------------------------------
.. design_review.rst -- plan review findings and their coverage
.. ---------------------------------------------------------------------------

=========================
Zanotch plan review
=========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it
and worked only from the specification and the plan. Each finding below was
shown by a concrete case. The table gives the case, its severity, what was
changed and which bench, row or run covers it. No limit of the specification
was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In power-down at 1.89 V nothing held vcc_sw low, so header leakage
       pulled it to vcc while the cascode node sat at 0 V and Q2 saw
       1.7 to 1.9 V. At power-up the header closed in about 1 ns, well
       before Q2's base was up.
     - high
     - An sg13_hv pull-down holds vcc_sw at ground in power-down. Power-up
       runs bias, then load (header gate ramped over about 20 ns), then the
       pair, and power-down runs in reverse with the header opening first.
     - swing bench, vce_max row, at every corner
   * - R2
     - A two-VBE stack for Q2's base needs 1.87 to 1.90 V at ss_cold, above
       the 1.71 V rail.
     - high
     - Q2's base is fed from vcc through an rppd drop of about 0.15 V, so
       Q2's VCE is VBE plus that drop and Q1 takes the supply's spread.
     - swing bench DC VCE printout, ac bench gain at ss_cold
   * - R3
     - About ten free-running flops at 40 MHz draw 9 to 12 uA in power-down
       against the 2 uA limit, and a pd bench with the sequencer in
       d_cosim would not have seen it.
     - high
     - The sequencer clock passes an sg13g2_lgcp_1 gate, enabled only while
       enable or any state is away from idle. The gate's own clock input
       still drew about 1.1 uA at ff_hot, so an sg13g2_and2_1 stops clk ahead
       of it while idle. The pd bench simulates the synthesised sequencer at
       transistor level with clk running.
     - pd bench, powerdown_current row, at every corner at 85 C
   * - R4
     - The noise budget left out the trap, whose pair and coil noise reach
       the cascode node about 1.8 times amplified, and understated Q1's
       collector noise at a low omega_T,eff. The estimate reached 4.7 to
       6.6 dB at ss_hot.
     - high
     - omega_T,eff/omega0 of 6 to 8 with little added base-emitter
       capacitance, and the trap as a line of the noise budget.
     - ac bench nf_db at every corner, a .noise run at ss_hot with the
       pair on, recorded in the design notes, and the analog
       configuration's row core_current_gain: omega_T,eff/omega0 of the
       drawn, extracted lna_core at least 7 at every corner
   * - R5
     - The rejection budget counted the input match as helping, let a bank
       on x steepen the trap's slope, and left out Q2's emitter resistance.
       The worked total at ff_cold was 31 to 34 dB.
     - high
     - The bank is part of C_b in series around the trap loop, with 7 bits
       for 2 MHz centring, and the cap search is repeated at the chosen tail
       code. The expected total is about 45 dB.
     - ac bench rejection_db at every corner and over 10 mismatch samples
   * - R6
     - With vdd up, vcc absent and enable high, the sequencer could enable
       the pair while Q2 was off. The undamped trap then oscillates between
       6 and 11 GHz.
     - medium
     - The pair's reference current is drawn from the vcc bias, so the pair
       has no current unless the bias is up, whatever the logic does.
     - stability bench, bias-off case with negr_en high
   * - R7
     - The stability runs, the model's transient and the fault reruns came to
       about 92 CPU minutes, or 46 minutes on two cores.
     - medium
     - Stability transients start from a settled bias with the pair enabled
       at time zero. The README records the sign-off's duration and cores.
     - CI log and the README
   * - C1
     - The sequencer's reset clears bias_en and load_en at the same instant.
       If the bases fall before vcc_sw has fallen, Q2 sees close to the
       whole 1.8 V supply across its collector and emitter.
     - high
     - The bias cell holds both bases up until vcc_sw has fallen, through an
       inverter of vcc_sw that gates a reference switch in parallel with the
       normal one and a series device in each base pull-down.
     - swing bench, second transient with every enable falling at once,
       held by the project's own row vce_reset_from_on and by vce_max
   * - C2
     - The sequencer's own clock runs only while needed. If clk stops right
       after enable falls, the power-down sequence never finishes and the
       amplifier stays on.
     - medium
     - The port table states that clk must run while enable is high and for
       at least 12 cycles after enable falls. The rule is in the sequencer's
       source.
     - the logic bench's clock_stop_after_12_cycles check, and its record
       that bias_en stays high when clk stops 8 cycles after enable falls

2. Findings on the first cut
============================

The first cut was reviewed after it landed, by a reviewer who had no part in
it, with single benches at single corners and an independent ac bench. Each
finding below was repaired and its failing case rerun on the first cut before
the fix. The figures before and after are in the design notes, sections 1.9
to 1.14.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A set DAC bit's gates were reached only through an NMOS pass device,
       so after negr_en fell they stopped near vdd minus VTn and the pair
       kept running. Powered down from on through the sequencer at codes 0
       and 31, the macro drew 81.5 uA at ff_hot and 85 C, 2 to 3 us after
       the sequence ended.
     - high
     - Every bit's gates, and the fixed sources' gates, pass through a
       transmission gate while the bit and negr_en are high and are pulled
       to vdd by a PMOS otherwise. The mirror gate is held biased by a
       200 uA copy of the reference.
     - pd_from_on bench, entering power-down from on with the sequence
       from the RTL through d_cosim, the kit buffers at transistor level and
       the synthesised sequencer idle beside them, row powerdown_from_on at
       every corner at 85 C (design notes, section 1.13)
   * - F2
     - The bank's pull-ups held every off switch's drain at vdd in
       power-down, so the current rose with the number of off bits, to
       2.24 uA at cap code 0 and tail code 31 at ff_hot and 85 C.
     - high
     - The pull-ups sit on a rail behind a PMOS header that an inverter of
       bias_en opens in power-down. Closing every switch instead was
       simulated and drew forty times as much from the gate drivers.
     - pd bench at cap code 0 and tail code 31, the codes of highest
       current (design notes, section 1.10), powerdown_current row
   * - F3
     - At ff_cold the load tank peaks at 5.35 GHz, where a -30 dBm wanted
       tone with the -20 dBm image gave Q2 a peak VCE of 1.513 V.
     - high
     - Q2's base feed drops 35 mV instead of 0.15 V, so Q2's DC VCE falls by
       0.12 V. The peak is 1.391 V at ff_cold, under the 1.40 V design
       target at every corner.
     - swing bench, which finds the in-band frequency of highest collector
       gain by an ac sweep, vce_max and vce_reset_from_on rows
   * - F4
     - ready rose 100 ns after negr_en while the pair's current was still
       rising. The time-domain rejection in the first 20 ns after ready was
       34.9 dB at tt and 30.2 dB at ss_cold.
     - medium
     - The DAC repair of F1 settles the pair's current within 1 % in 27 to
       70 ns of negr_en at every corner, so ready's count of 4 cycles
       already follows the slowest corner. The count was kept.
     - wakeup bench, project row rejection_at_ready at every corner
   * - F5
     - make sim ran its six benches one after another.
     - low
     - make sim runs every bench side by side, one ngspice each.
     - make sim

3. Findings on the revised plan
===============================

The revised plan for these repairs was read by a reviewer who had no part in
it. Its findings and their coverage are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A PMOS switch alone is about 1 MOhm near its final value with
       iref_pair at 0.41 to 0.52 V at ss, so bit 4's gate would settle over
       about 2 us.
     - high
     - Transmission gates, whose NMOS carries the last 100 mV, sized up with
       the bit (0.5 to 4 um).
     - wakeup bench, rejection_at_ready row at every corner
   * - P2
     - A model whose rejection is final as soon as negr_en rises cannot
       judge when ready rises, and an image taken at 3.50 GHz alone reads
       about 6 dB high.
     - high
     - The model's rejection settles after negr_en with the pair's own
       time constant from a transient of negr_pair with its bank, and its
       image gain is the highest of 3.49, 3.50 and 3.51 GHz.
     - the logic bench's ready_when_settled check (weak at tt, where the
       pair settles in about 9 ns, so a ready count of 2 would still pass
       it) and the rejection_at_ready row at every corner
   * - P3
     - A doubled tank capacitor moves the model's gain as much as the
       transistors', so gain_error_db would not show it.
     - medium
     - The model bench prints the model's own gain, held by the project's
       row model_gain (at least 18 dB).
     - the fault entries load_tank_gain and load_tank_model
   * - P4
     - With the bank quiet in power-down, the off bits' drains start at 0 V
       and the first cut's 0.3 by 2 um pull-ups left the notch two codes
       low for about 0.4 us at ss_cold.
     - medium
     - The bank is released with bias_en, and the pull-ups of bits 3 to 6
       are scaled with the bit, so bit 6's drain is within 30 mV of vdd
       68 ns after bias_en at ss_cold.
     - rejection_at_ready row, and the charging runs in the design notes
   * - P5
     - Three swing tones would add about 30 CPU minutes to CI.
     - medium
     - The swing bench runs one tone, at the in-band frequency of highest
       collector gain from an ac sweep in the same deck.
     - the README's record of the sign-off's duration and cores

4. Findings on the signed-off candidate
=======================================

The macro with the drawn trap, the model and the sequencer's views was read
as a whole by reviewers who had no part in it (netlists, the extracted trap,
layouts, benches and notes), its clean-clone sign-off was rerun, and benches
that the project had never run were simulated on it. An independent AC bench
with its own trim search agreed within 0.3 dB, a swing run at 5.28 GHz read
1.36 V across Q2 at ff_cold, and a power-down from on with the enables from
PWL sources read 0.85 uA at ff_hot. The findings and their coverage are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - powerdown_from_on had no figure. Its transient clocked the
       synthesised sequencer at transistor level through power-up and
       power-down, and ngspice stopped with 'timestep too small' at every
       corner (tt at 623 ns on rst_n). The sequencer and its four buffers
       alone stopped the same way at 173 ns at tt.
     - high
     - The pd_from_on bench takes the sequence from the RTL through
       d_cosim into the kit buffers at transistor level, and keeps the
       synthesised sequencer idle beside it on the same vdd, clk and rst_n
       for its leakage. Enable is high from 50 to 700 ns in a 4 us run. The
       synthesised netlist's function moves to a gate-level run in Icarus,
       whose first run found a hazard on the clock stop after a one-cycle
       enable, repaired in the RTL (design notes, section 1.22).
     - powerdown_from_on row at every corner at 85 C, and the gate-level
       cases of the logic bench (logic_bench row)
   * - S2
     - lna_core, lna_bias, level_shifter and the routes between the cells
       carried no wire load. 50 fF on the collector moves the load's peak
       about 90 MHz down, and the cascode route sits in the trap's path.
     - medium
     - Estimates from a floorplan of the macro on every net of the three
       cells and on every top-level route, with series inductance on the
       routes (design notes, section 7). The routes in the trap loop come
       to 102 pH, and the trap coil is cut from 1 to 0.93 nH, so the
       5.2 GHz channel trims at least 8 codes from either end of the bank
       at every corner. Each route's inductance carries a series RC damper
       across it for the lumped section's own resonance (section 1.25).
     - every row of the sign-off, rerun with the estimates. lna_core is
       drawn and extracted in the later work on the drawn core.
   * - S3
     - Channel 64's image (3.62 GHz) trims at cap code 1 at ss_cold and 2
       at ss_hot, and channel 36's at 113 and 114 at ff. Mismatch or the
       wire loads of S2 can push a code off the end of the bank.
     - medium, beyond the specification
     - The bank's unit grows from 3.4 to 3.6 um and C_fix is re-centred at
       16.8 um, so every channel from 36 to 64 trims at least 8 codes from
       either end at every corner (design notes, section 1.35).
     - the project rows channel36_rejection, channel64_rejection,
       channel36_code_margin and channel64_code_margin at every corner
       (channels bench), and ``make channels`` for channels 36 to 64
   * - S4
     - With the -30 dBm wanted tone and a -20 dBm image, the rejection from
       a two-tone transient fell to 36.5 dB at ff_cold, and to 33.1 dB with a
       -15 dBm image, because the pair's negative resistance falls with
       its swing.
     - medium
     - The pair is narrowed to 60 um a device with a DAC of twice the
       current, so it reaches the same negative resistance at more current
       (design notes, section 1.36). The row holds a -20 dBm image (see Q4
       for the level).
     - the project row large_image_rejection at every corner (two_tone
       bench), and ``make image-sweep`` from -40 to -10 dBm at tt and
       ff_cold

5. Findings on the revised plan, second round
=============================================

The new parts of the architecture (the power-down-from-on bench, the wire
loads, the drawn lna_core, the channels and large images, and the CPU budget)
were read by a reviewer who had no part in them, with runs on the extracted
trap. Each finding was fixed in the architecture. Item Q1 is built in the
drawn lna_core, and items Q3 and Q4 in the work on the channels and large
images.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ff_cold, with a 0.2 nH route between Q2's base and the 3 pF
       decoupling in lna_bias, a 2 mA, 10 ps kick into the cascode node
       still rang at 175 mV after 4 ns. With 0.3 pF added beside Q2 the two
       capacitors and the route resonated near 21 GHz and the ring grew to
       384 mV.
     - high
     - All of Q2's base decoupling moves beside Q2 in the drawn lna_core:
       Cq2, 3 pF, with the feed from lna_bias through Rfeed, a 20 Ohm rppd
       at lna_core's end (design notes, sections 1.29 and 7.2).
     - the project row stability_kick at every corner: a 2 mA, 10 ps kick
       into the cascode node, read 4 to 5 ns later with Q2's base route at
       17 pH and at 0.2 nH, at most 1 mV; the stability row with the drawn
       core extracted
   * - Q2
     - 30 pH between the cascode node and C_a moved the notch from 3.657 to
       3.618 GHz at code 0 at ss_cold, while 50 fF on the node left it at
       3.66 GHz. Capacitance-only estimates would miss the shift.
     - high
     - The estimates carry about 1 pH/um of series inductance on the trap
       loop's routes and the emitter route, as the top-level route model
       does (design notes, section 7.2).
     - every row rerun with the estimates, and the cap code's distance
       from either end of the bank at every corner (ac bench)
   * - Q3
     - A cap-code sweep on the extracted trap places the notch from 3.657
       to 3.173 GHz at ss_cold, not 280 MHz of span, with 4.4 to 8.6 MHz
       steps near the top. About 15 MHz is missing for channel 64 at ss.
     - medium
     - The architecture restates the span and step from the sweep. The unit
       grows to 3.6 um, which spans 3.777 to 3.166 GHz at ss_cold, and C_fix
       is re-centred with the loop's route inductance in place (design
       notes, section 1.35).
     - the channel rows, with each band-edge channel's code distance from
       the nearer end of the bank
   * - Q4
     - At ff_cold a -15 dBm image asks for 18.7 mA peak through the trap,
       twice Q1's 8.9 mA, and about 3.8 mA of fundamental current from the
       pair against 2.0 mA at full scale.
     - medium
     - The large-image row holds 35 dB with a -20 dBm image, and the
       rejection from -40 to -10 dBm is a datasheet curve. The pair's
       trimmed current is 2.7 to 5.0 mA over the corners, up from 1.9 to
       3.1 mA.
     - large_image_rejection, and ``make image-sweep``, whose record is in
       the design notes (section 8.2)
   * - Q5
     - The recorded sign-offs took 947 to 1204 s on 8 cores with the
       wakeup bench at up to 21 minutes a corner, and pd_from_on run to its
       end would add 5 to 10 minutes a corner.
     - medium
     - The wakeup transient is cut to what its figures need and the
       pd_from_on schedule is shortened. The wakeup run is 0.8 us with
       enable at 50 ns, and pd_from_on is 4 us with enable high from 50 to
       700 ns (design notes, section 6).
     - the README's record of the sign-off's duration and cores: the
       clean-clone run of commit 66255be took 1235 s on 8 cores, with the
       wakeup bench at up to 8.1 minutes a corner and pd_from_on at up
       to 3.0 minutes. With lna_core extracted, the channel rows and the
       large-image row (one level), the clean-clone run of commit 125d3e6
       took 1315 s

6. Findings on the drawn core and the channels
==============================================

The macro with lna_core drawn, the channel rows and the narrower pair was
read by a reviewer who had no part in it, with cut-down kick runs at
ff_cold. Each finding below is fixed in the circuit and its documents.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1, T2
     - At ff_cold, trim pins held by gates, a kick one tail code above the
       trim grew at 16.5 GHz, unseen at 50 ps steps.
     - high
     - Pair at the coil's terminals, leads 64 and 11 um.
     - kick_growth and stability rows, ``make kick-sweep``
   * - T3
     - The trim search stepped through tail codes that oscillated at ff_cold.
     - medium
     - Every tail code decays after the T1 repair.
     - ``make kick-sweep`` (design notes, section 9)
