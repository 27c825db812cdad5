.. ---------------------------------------------------------------------------
.. notes.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================
Zanotch design notes
===================

1. Design failures
==================

Each failure below was met in a simulation of a first cut. The cause and the
change that cleared it are given with it.

1.1 Noise figure above 3 dB with the planned load
-------------------------------------------------

With Lload at 1 nH and omega_T,eff/omega0 between 6 and 8, the amplifier
alone reached 3.0 to 3.4 dB at tt, before the trap's own noise. Q2's base
resistance noise, returned to the cascode node through the trap, and the loss
of the large base coil dominated. Q1 was raised to Nx = 10, the added
base-emitter capacitance cut to 0.22 pF (omega_T,eff near 12 omega0) and
Lload reduced to 0.6 nH with a 1.39 pF tank. The noise figure at tt is now
near 2.1 dB.

1.2 Gain lost through the header
--------------------------------

The header's on-resistance (about 5 Ohm) sat in series with Lload at RF and
cost about 5 dB of gain. Two 20 pF cap_cmim on vcc_sw now give the load an AC
ground on the switched side. Note that the header must charge them when it
closes, which draws about 12 mA for a few ns.

1.3 Ballast noise
-----------------

A 3.1 kOhm ballast cost 0.14 dB of noise figure. It was raised to 6.1 kOhm,
and the drop from Q1's base current is cancelled by a base resistor of 19
times the ballast in the mirror diode.

1.4 Clock gate input current in power-down
------------------------------------------

With the sequencer clock passing only sg13g2_lgcp_1, the power-down current
at ff_hot and 85 C was 1.57 uA from the sequencer alone. The gate's own clock
input stage draws 1.12 uA at 40 MHz with 1 ns edges while its enable is low.
An sg13g2_and2_1 now stops the clock ahead of the gate while the sequencer
is idle, so the pair of cells draws 22 nA. What remains is cell leakage.

1.5 Pair leakage in power-down
------------------------------

With negr_en low and no reference current, the pair's PMOS mirrors leak about
0.5 uA from vdd at ff_hot, above the 0.3 uA share of cell leakage in the power
budget. The powerdown_current row is still met as a whole. Halving the mirror
unit would cut the leakage to 0.1 uA but drops iref_pair to 0.29 V at ss_cold,
below the bias sink's working range, so the unit is left as it is.

1.6 Bridge thresholds in the d_cosim bench
------------------------------------------

With different in_low and in_high on the adc_bridge, every clock edge passed
through X and clocked the flops twice, so every count ran at half length.
The thresholds are now equal.

1.7 Trap oscillation with the cascode node open
-----------------------------------------------

With the 10 Ohm node damping removed at tail code 31 and ff_cold, the trap
oscillated at 7.7 GHz and reached 45 mV by 0.6 us. This is the failure
the reference current's path from the vcc bias prevents, since the pair has
no current while Q2's bias is down. The stability bench's bias-off case holds
it.

1.8 Operating point with the bias off at ss_cold
------------------------------------------------

The stability bench's bias-off case (vcc and vdd up, bias_en and load_en low,
negr_en high) found no operating point at ss_cold. Every HBT carried
femtoamps at -40 C, the self-heating nodes went to NaN, and gmin and source
stepping both failed. The deck now sets rshunt=1e12, which gives every node a
path to ground of 1 TOhm. The ring at ss_cold then reads 3.5e-5 mV, and the
bias-off case 2.7e-8 mV.

2. Noise contributions at ss_hot
================================

The ac bench's deck at ss_hot (trimmed to cap code 28 and tail code 26, pair
on) was run once outside CI with its noise analysis given a summary interval
of one point and every integrated vector printed. The noise figure there is
3.00 dB, so F - 1 is 1.00. The table below splits F - 1 by device, from each
device's integrated output noise over 5.19 to 5.21 GHz. The source resistor is
noiseless in this bench.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of F - 1
   * - Q1 (base resistance, shot and collector noise)
     - 0.335
   * - LB coil loss
     - 0.300
   * - Q2
     - 0.069
   * - Ballast resistor
     - 0.047
   * - LE and Lload coil loss
     - 0.027
   * - Pair NMOS (M1, M2)
     - 0.068
   * - Pair current DAC PMOS
     - 0.117
   * - Ltrap coil loss
     - 0.025
   * - Bank switches, mixer load, ESD and the rest
     - 0.010

The trap (pair, DAC, coil and switches) adds 0.21 to F - 1, inside the 0.25
to 0.50 budgeted for ss_hot. The DAC's PMOS drain noise is the larger part of
it, because those devices feed x and y directly. A longer PMOS or a source
degeneration resistor would lower it if the noise margin is needed later.

3. Simulator settings
=====================

The wakeup bench (1.6 us of the whole circuit at RF time steps) took 15
minutes of CPU at tt with reltol=1e-4 and 6.7 minutes with 1e-3, so it runs at
1e-3. The table below compares the two at tt, with the ac bench's rejection
beside them. The looser tolerance reads the time-domain rejection 1.5 dB lower,
which errs on the safe side. The ac figure is the gain from the pad, while
the time-domain figure is the output ratio for equal source tones, so the two
differ by the input match's own selectivity.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - wakeup_us
     - power_mw
     - rejection_db
   * - wakeup bench, reltol=1e-4
     - 0.37
     - 14.55
     - 52.1
   * - wakeup bench, reltol=1e-3
     - 0.37
     - 14.56
     - 50.6
   * - ac bench
     - 
     - 
     - 55.7

The swing bench also runs at reltol=1e-3. Its vce_max_v at tt was 1.3223 V
at 1e-4 and 1.3218 V at 1e-3, and its run time fell from 304 s to 182 s.

4. Crossing corners
===================

The ac bench, the shortest bench that holds every analog block, was run once
outside CI at five crossings of the specification's ranges. Each run is the
deck that signoff wrote for tt, with its model corners, temperature and
supplies changed by hand. The table below gives the trimmed figures. Every
one meets its row. The other benches were not run at these crossings.

.. list-table::
   :header-rows: 1

   * - Crossing (MOS, passives, HBT, temperature, vcc, vdd)
     - Codes (cap, tail)
     - gain_db
     - rejection_db
     - s11_db
     - nf_db
   * - ff, bcs, bcs, 85 C, 1.71 V, 1.14 V
     - 113, 19
     - 28.3
     - 54.2
     - -16.7
     - 2.23
   * - ss, bcs, bcs, -40 C, 1.71 V, 1.14 V
     - 112, 19
     - 29.1
     - 51.5
     - -15.1
     - 1.43
   * - ff, wcs, wcs, 85 C, 1.89 V, 1.26 V
     - 29, 23
     - 26.3
     - 55.5
     - -13.8
     - 2.95
   * - ss, wcs, wcs, -40 C, 1.89 V, 1.26 V
     - 29, 19
     - 27.9
     - 53.5
     - -16.3
     - 1.85
   * - ss, bcs, wcs, -40 C, 1.71 V, 1.14 V
     - 113, 18
     - 28.2
     - 56.7
     - -18.6
     - 1.77
