.. ---------------------------------------------------------------------------
.. design_review.rst -- plan review findings and their coverage
.. ---------------------------------------------------------------------------

=========================
Zanotch plan review
=========================

1. Findings
===========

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
     - ac bench nf_db at every corner, and a .noise run at ss_hot with the
       pair on, recorded in the design notes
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
     - the sequencer's logic bench, not built yet and listed as pending
