.. ---------------------------------------------------------------------------
.. notes.rst -- design failures met, with cause and fix
.. ---------------------------------------------------------------------------

====================
Zanotch design notes
====================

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

1.9 Pair left running after power-down
--------------------------------------

Each DAC bit's gates were reached from iref_pair only through a 0.5 um NMOS
pass device, and a PMOS pulled iref_pair to vdd while negr_en was low. After
negr_en fell, the set bits' gates stopped near vdd minus VTn and the pair kept
running while its bias went down. Powered up and then down through the
transistor-level sequencer at cap code 0 and tail code 31 (the power-down
from on bench), the first cut drew 95.8 uA at ss_hot and 81.5 uA at ff_hot,
2 to 3 us after the sequence ended. The same pass devices made the pair's
current settle slowly at power-up, because 50 uA had to pull up to 5.5 pF of
mirror gate down from vdd.

The reference now stays biased whenever the bias is up. A 1:2 NMOS mirror
feeds 200 uA into a 20-unit PMOS diode on the mirror gate, so each unit still
carries 10 uA. Each bit's gates, and those of the fixed sources, follow the
mirror gate through a transmission gate while the bit and negr_en are high,
and a PMOS pulls them to vdd otherwise. The pair still has no current while
the bias is down. The change adds about 0.3 mA from vdd while the bias is up.

The pair's current after a negr_en step was taken from a transient of the
whole circuit with bias_en and load_en high, at the ac bench's codes. The
table below gives the 1 % settling time and the current left 100 ns after
negr_en falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, first cut
     - Settling, now
     - Left after 100 ns, first cut
     - Left after 100 ns, now
   * - tt
     - 261 ns
     - 37 ns
     - 474 uA
     - 0.09 uA
   * - ss_cold
     - 433 ns
     - 61 ns (70 ns at tail code 31)
     - 568 uA
     - 0.07 uA
   * - ss_hot
     - 292 ns
     - 50 ns
     - 531 uA
     - 0.09 uA
   * - ff_cold
     - 296 ns
     - 28 ns
     - 530 uA
     - 0.09 uA
   * - ff_hot
     - 192 ns
     - 27 ns
     - 428 uA
     - 0.11 uA

After the repair the power-down from on bench read 0.057 uA at ss_cold and
ss_hot with the merged design. It did not run at tt and the ff corners until
it took the sequence from the RTL (section 1.13).

1.10 Bank leakage in power-down
-------------------------------

The bank's pull-ups held every off switch's drain at vdd in power-down, so up
to 508 um of off sg13_lv NMOS saw 1.26 V at ff_hot and 85 C. With the pd
bench's deck (power-down operating point, clk running) the macro drew
2.24 uA at codes (0, 31), 1.58 uA at (64, 16) and 0.57 uA at (127, 0), of
which the bank took 1.27, 0.63 and 0.0003 uA.

The pull-ups' sources now sit on a rail behind an sg13_lv PMOS header
(16 by 0.5 um), which an inverter of bias_en inside the bank opens while
bias_en is low. Closing every switch in power-down instead was also
simulated, with a NOR gate and an inverter a bit. It drew 0.17 to 0.20 uA
in the bank from the gate drivers, forty times the header's 0.005 uA, so
the header was kept and the switch gates are still driven from cap_trim
directly. With the pair repair of section 1.9 as well, the pd bench at
codes (0, 31) reads 0.85 uA at ff, 0.19 uA at tt and 0.043 uA at ss, all at
85 C.

The codes of highest current come from the bank alone, since the pair's
share hardly moves with the tail code. The partial sweep of the power-down
from on bench with the repaired pair and the first cut's bank read 2.087,
2.094 and 1.659 uA at (0, 0), (0, 31) and (43, 0), and 1.275 uA at (85, 0),
and the runs at (0, 16) and (43, 16) stopped. With the repaired bank the op
point deck read 0.98, 0.95 and 0.57 uA at (0, 31), (64, 16) and (127, 0).
The pd bench therefore holds (0, 31). The whole sweep (make pd-sweep, the pd
bench at ff_hot and 85 C) on the merged design reads 0.847 to 0.853 uA over
cap codes 0, 43, 85 and 127 and tail codes 0, 16 and 31. The highest is at
(0, 31), and the whole grid lies within 0.7 % of it, because the header
leaves the bank at 0.005 uA and the rest is the sequencer and the pair's
reference, which no code moves.

1.11 Notch pulled low at wake-up
--------------------------------

With the pull-ups' supply cut, the off drains start near 0 V at wake-up,
where their junctions add capacitance, and the notch sits low until they are
charged. With the first cut's 0.3 by 2 um pull-up on every bit, bit 6's
drain at ss_cold was still at 0.96 V when negr_en rose 300 ns after bias_en,
and the notch was 1.5 MHz low at 200 ns. The pull-ups of bits 3 to 6 are now
0.4, 0.75, 1.5 and 3 um wide (all 2 um long), so bit 6's drain is within
30 mV of vdd 66 ns after bias_en at ss_cold (64 ns at tt) and the notch is
settled from 50 ns on. Gain, S11 and the noise figure moved by under
0.01 dB, the notch at cap code 0 is 4 to 5 MHz lower than before, and the
notch falls monotonically with the code at all five corners (steps of 1.94
to 8.27 MHz, swept at every code).

1.12 Q2's VCE above 1.5 V at the top of the band
------------------------------------------------

At ff_cold the bcs load tank peaks at 5.35 GHz, where the collector gain is
26.7 dB per source volt. With the -30 dBm wanted tone there and the -20 dBm
image at 3.5 GHz, Q2's peak VCE was 1.513 V (1.447 V at 5.2 GHz). Q2's base
feed dropped 0.15 V, so Q2's DC VCE was VBE plus 0.12 V. RQ2 is now one
square of rppd (about 0.34 kOhm) and drops 31 to 35 mV. Q2's DC VCE falls by
0.12 V to about VBE, and Q1's rises by as much, which moves Q1 further from
saturation (0.73 V of VCE and 0.17 V of forward VBC at ss_cold, against
0.62 V and 0.29 V). The swing bench now finds the in-band frequency of
highest collector gain by an ac sweep and runs both transients there. The
table below gives its figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tone
     - Q2 peak, first cut
     - Q2 peak, now
     - vce_max_v, now
   * - tt
     - 5.225 GHz
     - 1.320 V
     - 1.196 V
     - 1.200 V
   * - ss_cold
     - 5.15 GHz
     - 1.290 V
     - 1.175 V
     - 1.175 V
   * - ss_hot
     - 5.15 GHz
     - 1.168 V
     - 1.037 V
     - 1.140 V
   * - ff_cold
     - 5.35 GHz
     - 1.513 V
     - 1.391 V
     - 1.391 V
   * - ff_hot
     - 5.35 GHz
     - 1.338 V
     - 1.211 V
     - 1.260 V

Q2 now works near zero base-collector bias, which costs linearity. The iip3
bench at tt read -9.76 dBm before and -10.76 dBm after, against the -12 dBm
stretch row. While bias_en is high and load_en still low, Q2's base-collector
junction conducts into the vcc_sw pull-down through RQ2, and the vcc current
at ff_cold rises from 0.93 to 2.74 mA for those four cycles.

1.13 Power-down from on through the synthesised sequencer
---------------------------------------------------------

The power-down from on bench (pd_from_on) first clocked the synthesised
sequencer at transistor level through the power-up and the power-down, 4.5 us
of the whole circuit with enable high from 60 ns to 1 us. It stopped with
'timestep too small' 0.3 to 0.6 ns into a clock edge while the sequencer was
awake, on clk, rst_n, Q1 or Q2, at corners and codes that changed with every
option set. With the trap extracted, the clean-clone run of commit f34dfb5
stopped at every corner, at tt at 623 ns on rst_n, and the row
powerdown_from_on had no figure.

Cut-down decks place the fault in the sequencer's cells. The amplifier with
the enables from ideal sources, timed as the sequencer times them, ran the
whole 4.5 us at ff_hot (0.469 uA). The sequencer and its four output buffers
alone, clocked through the same sequence with the bench's options
(benches/sequencer_clocked.sp, run by ``signoff sim benches/isolation.toml
sequencer_clocked --corner tt --samples 0``), stop at tt at 235.6 ns on clk,
0.6 ns into a rising clock edge, with the step cut to 1.25e-21 s (47 s of
CPU). Earlier versions of the same cut-down deck stopped at 173 ns at tt and
at 273 ns at ff_hot, the latter as the clock fell through the clock stop's
AND. At ff_hot it stopped likewise with the clock, reset and enable driven
through kit buffers, through 1 kOhm or directly, with 3 ns clock edges, with
10 fF at the pin and with 2 fF on the gated clock nets. An AND
with the clock gate alone and a chain of three reset flops alone each ran
4.5 us, and idle, with the clock gated off, the same cells run in the pd
bench at every corner. A step cut to about 1e-21 s points at a device
model's evaluation in the clocked cells, most likely that of the sg13_lv
MOS, rather than at the step size.

The option sets tried on the whole bench are listed below. Figures are from
the schematic trap, before extraction, except where marked. Each set ran
some corners and stopped at others, and no set ran every corner after the
bank and base-feed repairs.

.. list-table::
   :header-rows: 1

   * - Options
     - Ran
     - Stopped
   * - Gear, rshunt 1e12, gmin 1e-15, itl4 100, chgtol 1e-12, before the
       repairs of sections 1.9 and 1.10
     - every corner
     - none
   * - The same after those repairs
     - not recorded
     - ss_cold, ff_hot
   * - Gear, rshunt 1e12, itl4 100, reltol 1e-3
     - ss_cold, ss_hot (0.057 uA)
     - tt, ff_cold, ff_hot, every crossing of section 4, four codes at
       ff_hot
   * - The same with selft=0 on every HBT
     - not recorded
     - ff_cold
   * - 0.2 ns largest step, reltol 1e-3 or 1e-4
     - tt (0.207 uA), ss_cold (0.060 uA)
     - ff_hot (435 ns, 60 ns)
   * - Gear at reltol 1e-4, 1 ns step
     - ff_hot (0.862 uA)
     - tt (473 ns), ss_cold (360 ns)
   * - Backward Euler, reltol 1e-3
     - tt (0.198 uA)
     - ss_cold (1.17 us), ff_hot (423 ns, on Q1)
   * - The bench's own options, trap extracted
     - none
     - every corner (tt at 623 ns)
   * - The same with 1 fF from every node (cshunt), trap extracted
     - not recorded
     - tt (410 ns, on rst_n)

Single changes were also tried at tt only. A 0.1 ns step (0.208 uA), the
trapezoidal rule with a 0.2 ns step (0.207 uA), a 10 uV voltage tolerance
(0.207 uA) and no rshunt (0.207 uA) ran. A 0.5 ns step, 20 or 500 Newton
steps, a 100 pA current tolerance, gmin of 1e-10, a truncation tolerance of
20, the voltage-based truncation test and KLU stopped. Backward Euler at
reltol=1e-4 had reached 141 ns after 5 minutes and was stopped.

The bench now takes the sequence from the sequencer's RTL in Icarus through
d_cosim, with the bridges' thresholds equal and 100 ps edges, into
sg13g2_buf_2 cells at transistor level, as the wakeup bench does. The
synthesised sequencer stays at transistor level beside it on the same vdd,
clk and rst_n, with its enable held low, so its leakage and its clock stop's
input current count in the rails while its clock stays gated off. enable is
high from 50 to 700 ns, 10 ns ahead of a clock edge each way, bias_en falls
at about 912 ns, and the run ends at 4 us with a 1 ns largest step, so the
window of 2.91 to 3.91 us closes 90 ns before the end. The deck stops with
an error if ready never rose, if bias_en is still high at the end or if the
window ends after the run. An earlier d_cosim version of 4.5 us, whose deck
was not kept, had not finished after 25 minutes of CPU at tt and ff_hot.

The table below gives the figures of the d_cosim bench at each corner at
85 C and codes (0, 31), on the extracted trap, with the CPU time of each run.
Every corner meets the 2 uA limit with more than half of it to spare. The
pd bench, from a power-down operating point at the same codes, read
0.851 uA at ff_cold in the clean-clone run of commit f34dfb5, 0.011 uA
below, so the power-down from on leaves no part of the pair or the bank
running.

.. list-table::
   :header-rows: 1

   * - Corner
     - current_ua
     - ready_ns
     - sequence_ns
     - CPU
   * - tt
     - 0.2115
     - 511.8
     - 211.3
     - 4.8 min
   * - ss_cold
     - 0.0666
     - 511.9
     - 211.3
     - 5.0 min
   * - ss_hot
     - 0.0666
     - 511.9
     - 211.3
     - 4.9 min
   * - ff_cold
     - 0.8621
     - 512.1
     - 211.3
     - 5.0 min
   * - ff_hot
     - 0.8621
     - 512.1
     - 211.3
     - 5.0 min

1.14 ready before the notch has settled
---------------------------------------

ready rises 100 ns after negr_en. With the first cut's DAC the wakeup bench's
time-domain rejection in the first 20 ns after ready was 34.9 dB at tt and
30.2 dB at ss_cold, against 50.6 and 45.7 dB settled, and it took about
200 ns and 500 ns more to settle. With the DAC of section 1.9 the rejection
at ready is 49.9 dB at tt, 46.0 dB at ss_cold and 46.9 dB at ss_hot, within
0.1 dB of the settled figures, and the 20 ns window that starts 60 ns after
negr_en is already within 0.3 dB at ss_cold. The count of four cycles from
negr_en to ready was therefore kept. The project row rejection_at_ready holds
the figure at every corner.

1.15 Trim codes after extraction
--------------------------------

With both drawn cells extracted and C_fix unchanged (four 19.35 um units),
the ac bench's trim search at tt moved from cap code 64 to 29, so the ss
corners, at codes 27 and 28 on the schematic, would have run off the bottom
of the bank. The extracted bank adds about 175 fF on y and 19 fF on x, and
the pair 118 fF on each. With C_fix's units at 17.2 um, the extracted
trap trimmed at cap codes 58 (tt), 28 (ss_cold), 27 (ss_hot), 105 (ff_cold)
and 106 (ff_hot), from runs of the ac bench at the five corners, at least
21 codes from either end. The first of those runs needed the operating-point
help of section 1.16 and were voided at ss_hot, so for a while the macro's
sign-off ran on the schematic with C_fix at 19.35 um. Since the pair is
simulated with its fingers merged (section 1.16), C_fix is 17.2 um in the
schematic and the layout, and the macro's sign-off runs on the extracted
trap. A run of the ac bench at the five corners outside CI then trimmed at cap
codes 58 (tt), 28 (ss_cold), 28 (ss_hot), 105 (ff_cold) and 106 (ff_hot).
With the 17.2 um units, the bank's smallest code step after extraction was 0.60
to 0.64 of the mean step at the five corners (the bank_monotonic row of the
trap's sign-off), against 0.81 to 0.83 on the schematic, because bit 0's plate couples to the neighbouring bits' straps.

The wiring on x and y was 135.7 fF and 162.1 fF to fixed nodes, 19 % apart,
in the two extracted netlists with the 17.2 um units. y has 129.8 fF more to the bank's own
switch nodes, which switches with the code as the bank does. Most of y's
excess is the dummy ring's Metal5, which sits on y so that one TopMetal1
sheet joins the array and C_fix.

1.16 Operating point with the pair extracted
--------------------------------------------

With the pair extracted finger by finger (582 devices, 102 of them shorted
dummies, against 71 in the schematic), the operating point of the macro
failed at some trim codes, on Q1, after gmin stepping, source stepping and
the transient operating point. The ac bench took 21 minutes over the five
corners, and its runs at ss_hot and ff_hot were voided. The failing codes
moved with every change. At ff_hot and tail code 16, without help cap code 48 failed, with a
nodeset of the bias nodes codes 31, 63 and 95 failed, and 1 TOhm from
every node mended one code and broke another. The pair alone, extracted,
converged to the schematic's figures within 1 mV. The benches that start
with the macro on (ac, stability, iip3) were given starting values of the
bias nodes and allow 1000 Newton steps for the first attempt, with which
codes 20, 31, 48, 63 and 95 converged at ff_hot on the first try. In the
clean-clone sign-off with both, the ac bench still failed the operating
point at ss_hot at tail codes 12, 13 and 19 (cap code 27), each failure
taking minutes, so the run was voided. The layout keys and the starting
values were taken out of the macro's sign-off again.

Cause: the count of separate devices, not the pair's sizes or its
parasitics. A deck of the ac bench at ss_hot, cap code 27, with only an
operating point at tail codes 0 and 12, failed with the extracted pair and
the schematic bank, and ran with the extracted bank and the schematic pair.
Leaving the 102 shorted dummies out of the extracted pair did not mend it;
merging its parallel fingers did, both as one device of summed width with
ng fingers and as one device of the finger's width with m fingers.

Fix: scripts/merge_fingers.py writes Magic's extraction of a cell (from
`signoff extract`) with each group of parallel fingers as one device of the
finger's own w and l, m equal to the finger count and the group's junction
areas and perimeters shared out per finger, and leaves out the shorted
dummies. Every capacitor is kept. The macro's configuration gives that
netlist as the pair's extracted netlist. The starting values and the extra
Newton steps are not used. The ac bench then ran at all five corners with
no failed operating point, in about 5 minutes with one core a corner.

With only the pair merged, the first clean-clone run on the extracted trap
was stopped once the wakeup bench had run close to its 20 minutes at
ss_hot, ff_cold and ff_hot, against 7 to 14 minutes on the schematic, and
the swing bench took about three times its schematic time. The bank, as
Magic extracts it, holds 328 devices (140 switch fingers and 188 MIM units,
dummies included), against 26 once merged, so the bank's netlist is merged
the same way: parallel MIM units with the same plates in the same order
become one cap_cmim with m units, and the dummy units, whose plates are
both on y, are left out.

1.17 TopMetal1 too near a dummy's MIM
-------------------------------------

With C_fix's units at 17.2 um, the TopMetal1 strip that joins C_fix's top
plates to the bank's sheet ended 0.4 um below the MIM of a dummy unit at the
array's right edge, and the kit's DRC deck reported MIM.e (TopMetal1 space
to MIM at least 0.6 um). The strip's top edge now lies in the middle of a gap
between unit rows, 0.9 um from either row's MIM, whatever C_fix's size.

1.18 Flow: power grid on a small core
-------------------------------------

With the core sized from 30 % utilisation (about 53 um square), the stock
flow stopped in the power grid step (PDN-0185), because the platform's
TopMetal straps at their 75.6 um pitch did not fit. The die is now fixed at
110 um square with a 75 um core, about a fifth of it filled.

1.19 Flow: hold repair on enable
--------------------------------

Without exceptions on the clock stop and the clock gate, the flow's hold
repair stacked about 20 delay cells on enable's path into them and still
ended 7.9 ns short at the fast corner. enable reaches both gates
unsynchronised by design, so those paths are false, and the AND gate's
inferred gating hold check is cut. The flow's timer also cuts a loop from
the registers through the awake logic to their own clock pins, so paths from
the registers into the clock stop and the clock gate's enable are not timed
by the flow (datasheet, section 9).

1.20 Icarus 13 in the model's benches
-------------------------------------

Icarus 13 could not pass a module's string parameter on to the model's
PARAMS ("Unable to bind variable"), so both benches give the parameter file
as a macro. Its $isunknown returned 1 on one bit of an automatic vector, so
the reset test tests each output by name.

1.21 Planted fault voided by the drawn pair
-------------------------------------------

Once the macro's benches simulated the drawn pair, the diode-connected pair's
patch, which changed only the schematic, no longer matched the layout, and
sign-off voided every run of the fault (the extracted netlist is not an
extraction of the patched cell) instead of seeing image_rejection fail. The
patch now makes the same slip in the layout script as well, and the fault's
build remakes the extracted netlist (make netlists merged). Run by hand in a
patched copy, the ac bench at tt then read 22.7 dB of rejection.

1.22 Second clock edge after a one-cycle enable
-----------------------------------------------

The first gate-level run of the logic bench, on the synthesised netlist in
Icarus, failed 20 cases that the RTL passed. In every case with enable high
for exactly one clk cycle (10 restart cases, 3 clock-stop cases and 7 random
runs), bias_en rose one cycle early. The clock stop's enable, awake, was the
OR of enable and every state flop. As the pulse passed from sync_first to
sync_second with enable already low, no other term was high, and in the
netlist sync_first reached awake through two gates (nor4, nand3) and
sync_second through four. awake dipped while clk was high, the AND gate
passed a second rising edge and every flop stepped twice. The zero-delay run
shows the dip as a glitch within one time step, but the paths differ by two
gate delays in silicon too, so the hazard is real. The RTL bench cannot see
it, because its flops update together.

The clock stop and the clock gate are now enabled by enable or by a new
flop, stay_awake, which registers enable or any state away from idle, and
neither term can glitch at a clock edge. clk now runs one cycle longer after
the state reaches idle. The last enable still falls by cycle 9 after enable
falls and stay_awake by cycle 10, within the 12 cycles that clk must run.
Both runs of the logic bench then had no failure. The flow bench, run once
with the new flop, gave no route violation and 0.270 ns and 0.116 ns of
slack at the slow and fast corners, against 0.319 ns and 0.132 ns before.

1.23 The logic bench in Icarus
------------------------------

Icarus 13 rejected the logic bench's associative arrays and its unpacked
array parameter of check names, so the tallies are arrays indexed by check
and the names a variable. With the names in an array, Verilator 5.046
carried the "-" flag of the padded name on to the counts in the same
$display, so the name is padded in a call of its own.

1.24 Trap coil cut by the whole loop estimate
---------------------------------------------

With the wire loads of section 7 in place and the trap coil cut by the
whole 102 pH of routes in its loop (1 nH to 0.898 nH), the ac bench trimmed
at cap codes 71 (tt), 38 (ss_cold), 38 (ss_hot), 126 (ff_cold) and 127
(ff_hot), so both ff corners sat at the top of the bank. Without the cut
(1 nH) the routes moved the notch at ss_cold, cap code 28 and tail code 25,
from 3.498 to 3.375 GHz, about 1.2 MHz per pH, while each pH taken off the
coil raised it by 1.7 MHz. The capacitance at x and y (the pair's drains and
leads, the coil's terminals) raises the coil's effective inductance but not
that of the cascode route and the bank's ground return, which lie outside
x and y. The coil is therefore cut by 70 pH to 0.93 nH, which puts the
notch at 3.495 GHz at those codes. The ac bench then trimmed within two
codes of the codes without wire loads (56, 26, 26, 103 and 104).

1.25 Ring at ff_cold with the wire loads
----------------------------------------

With the wire loads of section 7 the stability bench read a ring of
87.4 mV at the trimmed codes at ff_cold (103, 14), against the 1 mV of the
stability row, while the code above read 0.021 mV, the bias-off case
3.3e-7 mV and tt 5.1e-7 mV. The same bench without wire loads, in the
clean-clone run of commit f34dfb5, read 4.6e-5 mV at worst. The swing bench
at ff_cold did not finish in its 20 minutes.

The first attempts took the ring for a resonance of the pair's leads. An AC
deck at the same codes drove 1 A between x and y and printed the real part
of the admittance y = 1/z wherever its imaginary part changes sign. With
the pair's leads (170 and 120 um of TopMetal1) it crossed the negative real
axis at 15.8 GHz (-0.064 S). Shorter leads moved the crossing up without
removing it (25 um: -1.08 S at 40 GHz), and the pair's risers lie 48 um
inside its edge. 5 Ohm in series with each lead made every crossing
positive, and so did leads on Metal4, 2 um wide (7.5 and 5.3 Ohm). With the
Metal4 leads the stability bench still read 87.2 mV at ff_cold, and their
resistance cost 0.3 to 0.4 dB of gain and up to 2.5 dB of rejection, so
they were taken out again. A crossing of that kind at a driven port marks a
zero of z, the frequency at which a short across the port would oscillate,
not a pole of the circuit as it stands.

A cut-down deck of the trimmed transient alone at ff_cold (codes set, no
search) then gave the ring's course and frequency. The difference x - y
fell to 6 nV peak to peak at 90 to 100 ns and then grew, to 0.18 uV at
300 ns and 175 mV at 500 to 600 ns, where the run reproduced the bench's
87.4 mV. While small it sat at 9.85 and 10.15 GHz, symmetric about the
10 GHz Nyquist rate of the bench's 50 ps largest step. The same deck's AC
response, driven at x, cas, x_pair, col, emit, in and Q2's base over 1 to
40 GHz (and at 1 MHz steps from 9 to 12 GHz at x_pair and cas), had no
resonance of Q above 18, and the phase fell through every peak, so the
circuit has no pole near the right half-plane. The transient with
method=gear at the same step decayed to 1.8 pV in 19 s. The growth is
therefore trapezoidal ringing. Each route was a lumped section (inductance
between two halves of its capacitance) with no loss, whose own resonance
lies between 0.1 and 4 THz. Trapezoidal integration maps such a mode to
the step's Nyquist rate with no damping, and the nonlinear devices and the
changing step let it grow. The same deck with largest steps of 20, 10 and
5 ps had not finished after 9.5, 9.5 and 21.5 minutes of CPU (the ring
moves to the new Nyquist rate).

Gear damps the trap's own 3.5 GHz ring as well at a 50 ps step, so the
stability bench keeps the trapezoidal rule and the route model carries the
loss instead. A 100 Ohm resistor across each route's inductance was tried
first. With it the cut-down deck decayed to 0.9 pV at 500 to 600 ns in 20 s,
and the stability bench at ff_cold read 1.6e-8 mV at worst, but the pd bench
then lost its operating point at the three ss crossings (section 4). Its
deck at ss_bcs_hot converged with the plain routes and failed with the
resistor, which changes the Newton path of the DC solution. (It failed at
ss_cold and ss_hot as well, for the reason of section 1.26.) The route now
carries a damper in parallel with its inductance,
200 Ohm (the section's impedance) in series with a capacitor of four times
the capacitance across the inductance (the route's whole 0.1 fF/um). The
damper is open at DC and 16 kOhm at 3.5 GHz on the 27 um cascode route.
With it the cut-down deck decayed to 0.9 pV in 22 s, the pd bench's cut-down
deck at the ss_bcs_hot crossing read 0.044 uA, and the stability bench at
ff_cold read 1.6e-8 mV at worst (trimmed code 4.6e-10 mV, code above
4.8e-10 mV, bias off 1.6e-8 mV).

1.26 Power-down operating point at ss after the stay_awake flop
---------------------------------------------------------------

With the wire loads and the stay_awake flop of section 1.22 in place, the pd
bench's operating point failed at ss_cold and ss_hot (85 C): dynamic and
true gmin stepping and source stepping each failed, and the transient
operating point stopped with 'timestep too small' on Q1. The cut-down deck
was the bench's own deck at ss_hot. It failed the same way with the
top-level routes in every form (plain, damped, inductance replaced by
1 mOhm, capacitance removed, and with no routes at all), and it converged
(0.044 uA) with the sequencer synthesised from the RTL before stay_awake.
Options tried on the failing deck were itl1 500, 40 gmin and source steps,
rshunt 1e11 and Gear integration, and each failed. A .nodeset that gives
the clock stop's nodes (awake, stay_awake, stoppable_clk and gated_clk)
their reset value of 0 V converged, and the pd bench carries it. It then
read 0.194 uA at tt, 0.044 uA at ss_cold and ss_hot and 0.877 uA at ff_cold
and ff_hot. A nodeset is only a starting guess, and the solution is the
circuit's own, with rst_n low and every flop reset.

1.27 Bias-off operating point in the stability bench
----------------------------------------------------

With the damped routes of section 1.25, ``make crossings`` lost the
stability bench's bias-off case at ss_bcs_hot. Its operating point, with
bias_en and load_en low, failed every gmin and source step and then the
transient operating point, with every node at NaN and Q1 named. A cut-down
deck of that case alone reproduced it, and converged with rshunt 1e11 or
1e10 in place of 1e12, with gmin 1e-13, or with the plain routes. The first
of these, tried in the bench at the five corners and the six crossings,
converged at each but ff_wcs_hot, where the same case failed in the same
way. The operating point with every HBT at femtoamps is therefore left out.
The bias-off case now starts biased, like the other two, takes bias_en and
load_en low at 1 ns and raises negr_en at 101 ns, and its ring is read
500 ns later, from 600 to 700 ns. It ran at the five corners and the six
crossings, with ring_bias_off_mv from 7.9e-7 (ss_bcs_cold) to 4.6e-5 mV
(ff_hot_low), the rest of the bias's own discharge.

1.28 Pair oscillating in the model bench's settling deck
--------------------------------------------------------

The first clean-clone ``.ci/run`` with the wire loads was stopped after 31
minutes, because the model bench's settling deck had run 16 minutes at
ff_cold and ff_hot without an end, and had read tau_pair_ns 82.4 at tt
against 9.0 before the wire loads. That deck's pair case tied x to y with
the coil's series resistance (3 Ohm) in the coil's place and took C_a to
ground, so that the trap could not ring at 3.5 GHz. With the routes, the
pair's leads (170 and 120 pH) closed through that tie into a 16 GHz tank.
A copy of the tt deck run to 100 ns with x, x_pair and y_pair saved showed
the pair's differential voltage grow from microvolts at 55 ns to 1.5 V
peak to peak at 15.7 GHz by 80 ns. The macro itself does not do this: the
stability bench's trimmed case, rerun at tt to 150 ns with a 2 ps largest
step and the pair's leads saved, decays from 5 uV at 5 ns to 2 nV at
149 ns.

The pair case now has the trap in place as the macro has it, C_a on the
cascode node through its route, the coil between x and y and the ground
return. At tt it read tau_pair_ns 8.96 and tau_load_ns 34.6 in 6 s, and a
run with a 2 ps largest step to 150 ns showed the pair's voltage decaying
to 9 nV. model/params_tt.txt was remade (``make model-params``); the copy
committed before still held cap code 58 from before the trap coil's cut.

1.29 Kick case blind to Q2's base ring
-------------------------------------

Q2's base decoupling (Cq2, 3 pF) now sits beside Q2 in lna_core and the feed
from lna_bias passes a 20 Ohm rppd (Rfeed) there. A kick case was added to
the stability bench: 2 mA for 10 ps into the cascode node through a source
on the flattened net xdut.cas, with the peak-to-peak of the node 4 to 5 ns
later read with Q2's base route at its floorplan length and at 0.2 nH. Its
first version read 0.7 and 0.9 uV at ff_cold on a scratch copy of the old
arrangement (3 pF at lna_bias's end of the route, no Rfeed), which the design
review had shown to ring. The route model's damper (200 Ohm across the
inductance) adds about 30 Ohm in series at 64 GHz, far more loss than a
strap has, and hid the ring. A cut-down deck with a lossless 0.2 nH route
oscillated by itself at 64.6 GHz, growing from 0.1 ns and levelling at
1.4 V peak to peak. The case now opens the damper of Q2's base route only
(the 1 ps step needs none there), and then reads 1367 mV on the old
arrangement at 0.2 nH and 0.6 uV on the new one at ff_cold. Opening every
route's damper made the old arrangement oscillate near 277 GHz, at 3.6 time
steps a cycle, outside what the case resolves, so the others stay damped.

1.30 Load and input match moved by the drawn core
-------------------------------------------------

With lna_core simulated extracted, the ac bench at tt gave 28.66 dB of gain
and -13.99 dB of S11, against 29.61 and -21.18 dB with the estimated wire
loads. A deck cut from that run, at the same codes (56, 20), swept 4.5 to
6 GHz: the load's peak had moved from 5.2 to 5.04 GHz, and S11's minimum
to 4.965 GHz. Extraction gives col 33.3 fF and out, behind Cout, 20.0 fF,
against 12.5 and 1 fF estimated, and Q1's base (bias_q1) 34.9 fF against
7.5 fF, most of it Cdc's bottom plate and the Metal4 feed. Ctank was cut
from 30.4 to 29.2 um a side (1.39 to 1.28 pF); the same deck then put the
peak at 5.195 GHz (28.8 um: 5.25 GHz, 29.6 um: 5.145 GHz). Moving the 20 fF
of Cdc's bottom plate from Q1's base to the input node, as swapping Cdc's
plates would, made S11 worse in that deck (-13.28 against -14.07 dB) and
cost 0.14 dB of gain, so the plates stay. LB was cut from 3.55 to 3.25 nH,
which put S11's minimum back at 5.205 GHz (-18.7 dB worst in the band at
tt, against -17.1 dB at 3.35 nH and -18.6 dB at 3.15 nH). The ac bench then
gave 30.45 dB at tt, 26.96 dB at ss_hot and 29.73 dB at ff_cold, S11 at
most -11.43 dB (ss_hot), at cap codes 56, 26 and 103.

1.31 Design rules met in the drawn core
---------------------------------------

The first cuts of lna_core's layout broke these rules, each mended in
layout/lna_core.tcl:

* npnG2.c: a substrate tap bridging the two HBTs' rings lacked 0.2 um of
  pSD around its Activ. Between the rings the taps now join on Metal1 only.
* M2.e: Metal2 beside Q1's 0.24 um base strips came within 0.24 um of the
  emitter bar. The strips' Metal2 keeps to the cut's own 0.2 um.
* M5.f: the vss strip between Cout and Cdc lay under 0.6 um from their
  Metal5 bottom plates, which are wider than 10 um. It now keeps 0.6 um to
  both.
* Magic's cap_cmim generator caps w and l at 30 um; ``wmax 0 lmax 0`` lifts
  that, since the deck allows 5625 um2 (MIM.g) and Cq2 is 45 um a side.
* Ctank above Cdc coupled col to the input by 2.9 fF. Ctank moved onto Cout
  and a grounded strip runs between them, which left 0.02 fF.
* TM1.b and a col to vss short: the grounded strip's TopMetal1 column rose
  to 0.5 um above the strip's foot, 0.36 um from the strip's own TopMetal1
  and under a wider Ctank's top plate (the planted load-tank fault's
  layout). The column now stops 2.2 um below the strip's foot.

1.32 Planted load-tank fault on the drawn core
----------------------------------------------

The load-tank fault doubled Ctank in the schematic only. With lna_core
simulated as drawn, that fails LVS and leaves the simulated tank as it was.
The patch now draws Ctank twice as wide in the layout script as well
(58.4 by 29.2 um) and gives the schematic the same size. In a copy with the
patch, the drawn cells passed DRC and LVS and the ac bench at ss_hot gave
8.85 dB of gain (LB still at 3.55 nH, before section 1.30), against the
18 dB of the gain row. The sign-off of commit 94faf9f caught it at 10.3 dB
(gain) and 10.5 dB (model_gain), both at ss_hot.

1.33 Stability bench's operating point at ff_wcs_cold
-----------------------------------------------------

``make crossings`` with lna_core extracted lost the stability bench at
ff_wcs_cold: the AC operating point of the first step of the trim search
failed every gmin and source step and the transient operating point, with
ngspice naming Q2. A cut-down deck of that operating point alone (cap code
63, tail code 16, everything biased) reproduced it. It converged without
the bench's ``rshunt=1e12`` (cas at 0.899 V), and also with rshunt and
lna_core's schematic in place of its extraction, which differs at DC only
in the order of its devices (Q2 before Q1) and in a 1e15 Ohm tie on a
floating net; removing that tie did not help. rshunt was there for the
bias-off operating point (section 1.8), which the bench no longer solves
since every case starts biased (section 1.27), so the stability bench
drops it. The bench then ran at the five corners and the six crossings
with lna_core extracted, at the same trim codes as the ac bench, with
ring_mv at most 4.6e-5 mV (ff_hot_low) and ring_kick_mv at most 6.5e-4 mV
(ss_bcs_hot).

1.34 Operating points lost with the core extracted
--------------------------------------------------

The first clean-clone ``.ci/run`` with lna_core extracted (commit 513f18c)
lost operating points in four places: the ac and stability benches at tt
mismatch sample 2, the pd bench at ss_cold and ss_hot, and the ac bench of
the diode-connected-pair fault at tt, which left that fault uncaught. Each
failed every gmin and source step and the transient operating point, with
ngspice naming Q2 and reporting that VBIC's temperature limiting received
NaN: an early Newton step had sent Q2's self-heating node to NaN. Cut-down
decks of each failing operating point reproduced them; the ac sample failed
only at four of the 32 tail steps of its search, after earlier steps had
converged. In each, listing Q1 before Q2 in the extracted netlist (the
schematic's order) made it converge, so the extraction changed nothing at
DC but the order in which ngspice meets the devices.

Options tried on the cut-down decks: itl1=500 (500 DC iterations in place
of 100) cured the ac and stability samples but not the fault's deck or pd;
rshunt=1e12 cured the fault's deck but had broken the stability bench at
ff_wcs_cold (section 1.33); gmin=1e-11 cured the fault's deck but moves
every figure slightly; gminsteps and srcsteps of 100 did not help. A
starting guess did: the cascode node at 0.9 V and Q2's collector and base
at 1.75 V cured the fault's deck, the ac sample and the stability deck at
ff_wcs_cold even with rshunt, each converging to the same point as without
it. The biased benches (ac, stability, iip3, curves) now include that
guess, benches/bias_guess.spice, and the sign-off adds itl1=500 to every
deck. The pd bench, whose operating point is powered down, instead starts
the same nodes at 0 V, which cured its cut-down deck at ss_cold; it then ran
at the five corners (0.044 to 0.877 uA). With both, the fault's ac bench
at tt gave 23.3 dB of rejection in a copy with the fault.

1.35 Channel 64's image off the top of the bank
-----------------------------------------------

With the 3.4 um unit and C_fix's four units at 17.2 um, a trim search for
channel 64's image (3.62 GHz) ended near cap code 4 at ss_cold, and one for
channel 36's image (3.48 GHz) near code 111 at ff_cold. The notch moves as
one over the root of the capacitance, so the steps near code 0 at ss are 4.4
to 8.6 MHz and no single re-centring of C_fix kept both ends 8 codes in. The
unit was grown to 3.6 um at the same 5.2 um pitch, about 12 % more
capacitance a code, and the notch at ss_cold then runs from 3.777 GHz
(code 0) to 3.166 GHz (code 127), against 3.649 to 3.162 GHz before, at tail
code 25. The larger plate ran 0.1 um past the TopMetal1 sheet beside the
C_fix strip (TM1.b) and cut TopVia1's enclosure at the dummy ring to 0.39 um
(TV1.d), so the sheet's edges now follow the outer units' top plates.

The notch falls about 70 MHz per um of C_fix's side at ss_cold near code 20
and 34 MHz per um at ff_cold near code 110, which is 10.6 and 13.7 codes per
um at the two band edges. C_fix was re-centred twice with that figure, to
16.0 um on the old pair and to 16.8 um after the pair of section 1.36, which
moved the 3.50 GHz codes 6 to 16 codes up. The smallest code step is 0.60 to
0.64 of the mean step, and with C_fix at 16.0 um the wiring on x and y to
fixed nodes was 135.7 and 160.3 fF, 18 % apart.

With the larger unit on the old switches, the tail search at ss_hot ended at
tail code 31 for channels 36 and 40 (40 is the 5.2 GHz channel), where the image
was still 0.9 dB deeper than at code 30. The larger unit raises the switches'
share of the trap's loss by about 12 %. The pair of section 1.36 doubled the
DAC's step, and ss_hot now trims at tail codes 21 to 25 for every channel
(make channels).

1.36 Notch compressed by a large image
--------------------------------------

With the -30 dBm wanted tone at 5.2 GHz and a -20 dBm image at 3.5 GHz from
one 50 Ohm source, the two-tone bench read 34.54 dB of rejection at ff_cold
on the drawn core (codes 103 and 14), below the 35 dB of the large-image row,
and 44.54 dB at tt. The pair of two 120 um devices reached its small-signal
negative resistance at 1.9 to 3.1 mA over the corners, and a switched pair
gives at most (4/pi) times half its current at the image. The pair was
narrowed to 60 um a device, so it needs more current for the same
conductance, and the DAC's unit was doubled to 20 uA (M_sink 400 uA), with
48 fixed units (0.96 mA) and a span of 0.96 to 5.92 mA in 160 uA steps. The
trimmed current is then 2.7 to 5.0 mA. The narrower pair took capacitance
off x and y, which raised the notch by 16 to 23 codes at ff_cold, so 60 um
gate capacitors (M_cap_x, M_cap_y, source, drain and body on vss) were added
at the row's ends and C_fix was re-centred (section 1.35).

Other sizes were tried first, each at the corner named. Devices at
L = 0.26 um, or the 120 um pair with a doubled DAC, trimmed at cap code 4 and
tail code 0 at ff_cold, with too much gate capacitance and too much current. A
40 um pair lost depth at ss_hot (40.9 dB even with a -40 dBm image, against
49.6 dB with vdd_core raised to 1.26 V in a cut-down deck), because the DAC's
PMOS ran out of headroom under the pair's higher gate voltage. With 80 fixed
units the trimmed tail code at ff_cold fell to 7, so far from the middle code
that the cap search's 4-code window ended at its own edge and the
small-signal rejection fell to 44.1 dB. Two inner DAC rows became dummies
with the 48 fixed units, and the first layout with them shorted x, y and vdd
through the edge rows' source-drain strap. The inner dummies now keep their
drains on the columns, gates at vdd, and appear in the schematic as M_idle_x
and M_idle_y.

A 30 um pair in a netlist trial read 42.9 dB at ff_cold with the -20 dBm
image but again starved the DAC at ss_hot. The next step in reach is a DAC
unit with a lower saturation voltage (wider units at 10 uA), which means
redrawing the array.

The new pair cost in two other rows, both still met. The stability bench's
kick case read 0.589 mV at ff_cold in the sign-off of commit 0dc39b9,
against 5.6e-4 mV with the old pair and a limit of 1 mV. That was the ring
of the pair's lead mode, which section 1.39 damps. The power-down current at
85 C read 1.114 uA at ff_cold, against 0.877 uA. Its cause was not traced
(the doubled M_sink's leakage and the gate capacitors' gate leakage are the
likely share). The power from both rails at tt was 16.45 mW.

The two-tone bench projects the last 20 ns of a 40 ns run, two common periods
of 5.2 and 3.5 GHz. At ff_cold an 80 ns run gave 37.590 dB over its last 20 ns
and over its last 40 ns, against 37.576 dB from the 40 ns run, on the pair
before C_fix's last re-centring.

1.37 Model's trap run without an operating point
------------------------------------------------

The model bench's run of the trap alone (bank, pair, coil and routes, for
the coil and pair's impedance at each tail code) failed its Newton steps from
zero and spent the 500 DC iterations before gmin stepping, which then took
about 1100 iterations with the 1 kOhm trim drive of the fixture. Driving the
pins directly took 69, but the 1 kOhm drive moves the notch by about 8 MHz and
stays. A nodeset on x and y in a cut-down trap deck did not help. Source
stepping alone (noopiter, gminsteps=0) took 83 iterations at tt, but failed at
ss_cold, where ngspice fell back to a transient operating point that never
ended, because the trap with the pair on and its cascode node grounded is an
oscillator. The trap run now sets rshunt=1e8 and itl1=30 in its own control
block, and converges in about 170 iterations at tt and ss_cold. The shunts
move the notch by 2 kHz and the residual loss by under 1 mOhm (1e7 moved the
loss by 6.5 mOhm). A .option inside .if in the block deck applied to every
run and broke the band runs, so the option is set in the control block.

A note that ngspice writes to stderr ("Starting dynamic gmin stepping") once
landed inside an echoed figure, so that the model bench read no
circuit_gain_db at ss_cold and ff_cold. The bench now reads stdout and stderr
from separate files and checks both for failures.

The first cut of the model took the cascode node's impedance from
v(b_cas) of a source that draws current out of the node, so its sign was
wrong and gain_error_db read 1.14 dB at tt. With the sign mended it reads
0.11 dB. Icarus 13 also refused $sscanf and case on an element of a string
array ("get_word not implemented for darray_string"), and vvp crashed when an
element of a real array was a task's output argument, so the model reads
its file through plain strings, if and else chains, one-dimensional arrays
and temporaries.

A fit of one inductance and one loss for each tail code, made at a single cap
code, put the notch up to 29 MHz off at the bank's ends, and the tail code
alone moves the notch 10 to 30 MHz, so the model takes the coil and pair's
impedance from runs at every sixteenth cap code, code 127 and the trimmed
code (section 8).

1.38 Wake-up run stopped at ff_hot with the narrower pair
---------------------------------------------------------

The first sign-off with the pair of section 1.36 and C_fix at 16.8 um
(commit 0dc39b9) lost the wakeup bench at ff_hot: ngspice stopped with
'timestep too small' on Q2 at 197.5 ns, as load_en rose and vcc_sw came up
(the place of section 3's earlier stops). Every other run of that sign-off
gave its figures. The failing run's own deck, cut at 260 ns, stopped at the
same point in 113 s. On that cut-down deck, itl4=100 stopped at the same
point, reltol=1e-4 ran through in 345 s, and a largest step of 20 ps ran
through in 149 s. The wakeup bench now holds its steps to 20 ps.

1.39 Pair's lead mode with the trim pins held by gates
------------------------------------------------------

With the pair 170 and 120 um of lead away from the trap coil, the leads and
the capacitance on x and y (the pair, its gate capacitors, the DAC's drains
and the bank) made a differential mode near 16.5 GHz, which the pair's
negative conductance nearly cancelled at ff_cold. The benches' 1 kOhm trim
drive added loss to it through the bank switches' gates. With the trim pins
held by logic gates, as on the chip, a small kick one tail code above the
trim grew at ff_cold, and the enable cases' 50 ps step could not show it.
The pair row now sits at the corner of negr_pair, above the DAC's top end,
and the cell is placed at the coil's terminals, so the leads are 64 and
11 um and the cascode node and the bank damp the mode. The DAC's drain
columns are tapped at that end. The stability bench drives the trim pins
from kit inverters and kicks the trimmed code and the one above of channels
40 and 36 with a 1 ps step (the kick_growth row), and ``make kick-sweep``
kicks every tail code (section 9).

1.40 Power-down-from-on operating point at ss after the pair moved
--------------------------------------------------------------------

The first sign-off with the pair at the coil's terminals (section 1.39) lost
the pd_from_on bench at ss_cold and ss_hot (85 C): dynamic and true gmin
stepping and source stepping failed, and the transient operating point
stopped with 'timestep too small'. The cut-down deck was the failing run's
own deck with an operating point alone, which failed the same way. With
negr_pair's earlier extracted netlist in its place it converged, with the
pair's earlier lead lengths it still failed, and the two netlists differ
only by a few fF of wiring, so the change had moved the Newton path. Without
the idle synthesised sequencer it converged. A .nodeset giving the
amplifier's nodes their power-down value (0 V) still failed, and the pd
bench's .nodeset on the sequencer's clock stop nodes (awake, stay_awake,
stoppable_clk and gated_clk at their reset value of 0 V, section 1.26)
converged. The pd_from_on bench now carries that .nodeset, and read
0.120 uA at ss_cold and ss_hot and 0.318 uA at tt.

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

The wakeup bench was then shortened from 1.6 to 0.8 us, because it set the
sign-off's duration. enable now rises at 50 ns in place of 100 ns, still
10 ns ahead of a clock edge, so the sequence keeps its phase to the clock
and ready still rises 0.462 us after enable (near 512 ns). The final window
is still the last 200 ns, now 600 to 800 ns. It opens 68 ns after ready's
20 ns window closes and about 190 ns after negr_en rises, and it holds 1040
periods of the wanted tone and 700 of the image, so the projection keeps
them apart. In the 1.6 us records, read in 50 ns windows, the power is
within 0.001 mW of its final figure from 500 ns after enable at both
corners, and the wanted tone's amplitude within 0.01 %. The rejection at
ff_cold is within 0.02 dB of its final figure from 500 ns after enable. At
tt it still rises by about 0.15 dB up to 950 ns after enable, as the image
residue settles, so the shorter run reads the rejection 0.11 dB low, on the
safe side.

The figures of both lengths at tt and at ff_cold, the corner of lowest
rejection, are listed below. Both runs were made on the same design by
``signoff sim`` with its own trim search, and every figure but the
rejection agrees to the printed digit, as the sequence moves by exactly two
clock periods. CPU times were taken while other simulations shared the
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - wakeup_us
     - ready_us
     - power_mw
     - rejection_db
     - rejection_at_ready_db
     - CPU
   * - tt, 1.6 us
     - 0.21
     - 0.4617
     - 14.977
     - 46.550
     - 46.326
     - 25.0 min
   * - tt, 0.8 us
     - 0.21
     - 0.4617
     - 14.977
     - 46.438
     - 46.326
     - 13.3 min
   * - ff_cold, 1.6 us
     - 0.21
     - 0.4617
     - 20.119
     - 40.652
     - 40.526
     - 25.7 min
   * - ff_cold, 0.8 us
     - 0.21
     - 0.4617
     - 20.119
     - 40.658
     - 40.526
     - 14.5 min

On a 0.8 us record tones.py stopped with 'window lies outside the data'
(found by its test of the bench's schedule, before the first run). It
stepped its 10 ns windows forward from the record's start, and the last
window's end came out one rounding error past the last sample. The windows
are now counted back from the last sample.

4. Crossing corners
===================

The shortest bench of each block (ac, stability, swing and pd, and
core_gain for the drawn lna_core) was run once outside CI at six crossings
of the specification's ranges by ``make crossings``, which takes the
crossings from benches/crossing_corners.toml (slow and cold at high supply,
fast and hot at low supply, and slow MOS against bcs passives and HBT, fast
MOS against wcs, each cold and hot). The pd bench runs at 85 C at every
crossing, as its row does. The table below gives the figures with
lna_core, notch_capbank and negr_pair extracted and the wire loads of
section 7, from ``make crossings`` on commit c4af5ff on 2026-12-25, with the
pair at the trap coil's terminals (section 1.39) and the stability bench's
small kicks with the trim pins held by gates. Every figure meets its row,
every kick decays (kick_growth at most 2.2e-3, at ss_bcs_hot), core_gain's
current gain is at least 7.82 against 7, and the cap codes lie 21 or more
from either end of the bank. The crossings of commit 125d3e6, with the
pair's long leads and the 1 kOhm trim drive, gave gain from 27.1 to 29.6 dB,
rejection from 52.5 to 55.0 dB and ring_kick_mv up to 5.9e-3 at the same
cap codes within one code. The first ``make crossings`` with lna_core
extracted, on the working tree before commit 94faf9f, lost the stability
bench at ff_wcs_cold (section 1.33). The first ``make crossings`` with the
wire loads, with a plain resistor across each route's inductance, lost the
pd bench's operating point at the three ss crossings (section 1.25), and
the run at commit 1de740a lost the stability bench's bias-off case at
ss_bcs_hot (section 1.27). The power-down from on, channels, two_tone and
kick benches were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing (MOS, passives, HBT, temperature, vcc, vdd)
     - Codes (cap, tail)
     - gain_db
     - rejection_db
     - s11_db
     - nf_db
     - ring_mv
     - ring_kick_mv
     - kick_growth
     - vce_max_v
     - pd current_ua
     - core current_gain
   * - ss_cold_high: ss, wcs, wcs, -40 C, 1.89 V, 1.26 V
     - 35, 19
     - 28.5
     - 53.5
     - -14.6
     - 1.88
     - 1.9e-4
     - 4.0e-4
     - 2.5e-5
     - 1.224
     - 0.068
     - 9.63
   * - ff_hot_low: ff, bcs, bcs, 85 C, 1.71 V, 1.14 V
     - 105, 19
     - 28.7
     - 54.8
     - -17.3
     - 2.22
     - 4.4e-5
     - 4.7e-4
     - 6.4e-5
     - 1.176
     - 1.04
     - 10.91
   * - ss_bcs_cold: ss, bcs, bcs, -40 C, 1.71 V, 1.14 V
     - 106, 19
     - 29.5
     - 52.1
     - -17.6
     - 1.41
     - 5.6e-5
     - 6.1e-4
     - 5.1e-6
     - 1.349
     - 0.063
     - 14.37
   * - ss_bcs_hot: ss, bcs, bcs, 85 C, 1.71 V, 1.14 V
     - 99, 21
     - 28.7
     - 50.1
     - -17.4
     - 2.21
     - 4.2e-5
     - 6.2e-4
     - 2.2e-3
     - 1.172
     - 0.063
     - 10.91
   * - ff_wcs_cold: ff, wcs, wcs, -40 C, 1.89 V, 1.26 V
     - 35, 18
     - 28.5
     - 53.6
     - -14.7
     - 1.88
     - 2.7e-5
     - 4.1e-4
     - 2.7e-5
     - 1.236
     - 1.11
     - 9.63
   * - ff_wcs_hot: ff, wcs, wcs, 85 C, 1.89 V, 1.26 V
     - 35, 21
     - 27.0
     - 54.7
     - -12.4
     - 2.99
     - 3.4e-5
     - 2.3e-4
     - 1.2e-5
     - 1.264
     - 1.11
     - 7.82

At commit 1de740a, before lna_core was drawn, the same crossings gave gain
from 24.9 to 30.4 dB, rejection from 50.4 to 55.4 dB, S11 at most -13.1 dB
and vce_max_v up to 1.359 V, at the same cap codes within one code.

Before the wire loads, on the extracted trap with C_fix at 17.2 um
(``make crossings`` on 2026-12-23, commit 60902d3), every figure met its row
as well, with gain from 26.5 to 29.2 dB, rejection from 51.0 to 54.6 dB and
vce_max_v up to 1.364 V. In that run the ac bench at ss_bcs_cold was voided:
ngspice's integrated input noise read NaN there while the noise spectrum
was sound (0.554 nV per root Hz at 5.2 GHz), and the noise figure's log10
failed. The ac bench now averages the spectrum over the band in place of
the integrated total (1.41 dB at that crossing, and 2.041 dB at tt against
2.0406 dB from the total).

On the schematic, before the drawn trap, the same crossings trimmed at cap
codes 27 to 28 and 113 to 114, and every figure met its row except the pd
bench at ss_cold_high, whose operating point failed until the pd bench set
rshunt to 1e12 (0.048 uA after).

Before these repairs the first cut's ac bench at ff_wcs_hot lost its
operating point at one step of the trim search (cap code 29, tail code 28),
with Q1's self-heating node at NaN, and signoff voids a run on any such
error. The same step converged with 1 TOhm from every node to ground, and on
the repaired schematic the bench ran there as it is. The stability bench
keeps the rshunt option of section 1.8.

In the first whole sign-off of the merged repairs the wakeup bench at
ff_cold stopped with 'timestep too small' on Q1 at 198 ns, and with rshunt
set to 1e12 it stopped again at 260 ns, as load_en rose and vcc_sw came up
under a Q2 whose base-collector junction conducts (section 1.12). Run by
hand from that deck, reltol=1e-4 with rshunt stopped at 248 ns, while Gear
integration with rshunt, at reltol 1e-3 and at 1e-4 with 100 Newton steps,
ran on past that point. The wakeup bench now uses Gear integration with
rshunt at every corner. With the trapezoidal rule that sign-off read
wakeup_us 0.38, 0.39, 0.38 and 0.21 us, rejection_db 50.0, 46.0, 46.9 and
46.9 dB and rejection_at_ready_db 49.9, 46.0, 46.9 and 46.9 dB at tt,
ss_cold, ss_hot and ff_hot.

5. Mismatch
===========

``make montecarlo`` runs the ac bench with 100 fixed-seed mismatch samples at
tt and at ff_cold, each with its own trim search. Every sample met every ac
row at both corners, so the yield is 100 of 100 at each. The table below
gives the worst sample of each figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db, lowest
     - nf_db, highest
     - rejection_db, lowest
     - s11_db, highest
     - Codes (cap, tail)
   * - tt
     - 29.43
     - 2.29
     - 53.5
     - -17.3
     - 62 to 63, 18 to 22
   * - ff_cold
     - 28.57
     - 1.53
     - 47.1 (sample 90)
     - -12.8
     - 111 to 113, 13 to 16

6. Run times
============

The time of one run of each of the longest benches, and of the two benches
of the channels and the large image, is listed below for each corner, from
the clean-clone ``.ci/run`` of commit 8062360 on 2026-12-25, read from the
times of each run's files. Every run used one thread and the runs shared the
8 cores, eight at a time. The pd_from_on bench runs at 85 C, and the wakeup
bench to 0.8 us (section 3) with its steps held to 20 ps (section 1.38).

.. list-table::
   :header-rows: 1

   * - Corner
     - stability
     - wakeup
     - swing
     - pd_from_on
     - channels
     - two_tone
   * - tt
     - 6.1 min
     - 7.7 min
     - 4.3 min
     - 2.7 min
     - 1.0 min
     - 0.7 min
   * - ss_cold
     - 6.2 min
     - 7.7 min
     - 4.8 min
     - 2.5 min
     - 1.0 min
     - 0.7 min
   * - ss_hot
     - 6.0 min
     - 7.7 min
     - 4.3 min
     - 2.7 min
     - 1.3 min
     - 0.8 min
   * - ff_cold
     - 6.5 min
     - 8.1 min
     - 4.9 min
     - 2.8 min
     - 1.2 min
     - 0.9 min
   * - ff_hot
     - 6.9 min
     - 7.8 min
     - 4.9 min
     - 2.6 min
     - 1.4 min
     - 1.0 min

The macro's benches took 203 minutes in all: stability 94 (five corners and
ten samples at 5.8 to 6.9 minutes each, with the search for channel 36 and
the six kicks), wakeup 39, swing 23, pd_from_on 13, ac 8.3 (fifteen runs),
model 8.0 (its own wall time, 1.5 to 1.8 minutes a corner, with two ngspice
at a time for the circuit's three trim searches), channels 5.9, two_tone
4.1, pd 3.4, iip3 1.9, flow 1.4 and logic 0.8. The spec check took 1564 s on
8 cores in that run and the fault runs 242 s, and the whole ``.ci/run``
1880 s, about a minute and a half over the specification's aim of 30
minutes. The four small kicks at 1 ps and the second search add about 4.5
minutes to each of the stability bench's fifteen runs. Before them (the clean-clone run of commit
125d3e6) the benches took 137 minutes and the run 1315 s. A machine with 2
cores is expected to need about 102 minutes for the spec check and about
110 minutes for ``.ci/run``.

The wakeup runs read wakeup_us 0.38, 0.38, 0.38, 0.21 and 0.21 us and
rejection_at_ready_db 47.69, 44.60, 46.06, 43.14 and 44.97 dB at tt, ss_cold,
ss_hot, ff_cold and ff_hot, with ready_us 0.462 us at each. In the run of
commit 94faf9f, with the wider pair, the pair raised the gain at 5.2 GHz
by 1.09 dB at tt (the model's share with the pair on against off), so the
gain came within 1 dB of its final figure only after negr_en, at 0.38 us,
where it came within 1 dB with the load supply before the wire loads, at
0.21 us. The model put tt at 0.36 us before and after.

7. Floorplan and wire loads
===========================

The macro is simulated with the drawn trap and the drawn lna_core extracted
(capacitance only), and lna_bias and the level shifters as schematics. The
wire loads of those schematics and of the top-level routes are estimated
from the floorplan below. A route is a strap over ground with 1 pH/um of series inductance and
0.1 fF/um to vss, whatever its width. Top-level routes are instances of the
subcircuits in ``spice/route.spice`` beside their nets in
``spice/zanotch.spice``, with their length in um. Routes that carry RF or
lie in the trap's loop get both (``route``, capacitance split to the two
ends), the bank's ground return and the stretches of routes inside lna_core
get their inductance only (``strap``), and slow and static nets get their
capacitance only (``wire``). The lengths are parameters in
``spice/route.spice``, which the top level and the model's benches share. Each route's inductance has a series RC damper across it, which
damps the lumped section's own resonance (section 1.25). The model bench's block
runs carry the same routes.

7.1 Floorplan
-------------

The table below gives each cell's outline and the position of its lower-left
corner. Coordinates are in um, with y = 0 on the lower edge of lna_core and
the bank. The bank abuts lna_core's right edge, where the cascode port
lies, so C_a's bottom plate lies 2 um from lna_core.

.. list-table::
   :header-rows: 1

   * - Cell
     - Outline
     - Position
     - Outline from
   * - lna_core
     - 126.0 by 70.0
     - (174.0, 0.0)
     - drawn: Cout, Cdc, Cbe and Q1 along the lower edge, Q2 above Q1,
       Ctank above Cout and Cq2 above Q2
   * - notch_capbank
     - 186.0 by 86.2
     - (302.0, 0.0)
     - drawn
   * - negr_pair
     - 135.3 by 214.8
     - (398.0, 90.0)
     - drawn, mirrored top to bottom so that its x and y ports lie on its
       left edge, 2.4 and 5.4 um above its lower edge, beside Ltrap's y
       terminal
   * - lna_bias
     - 300.0 by 130.0
     - (0.0, 72.0)
     - estimate: CSW1 and CSW2 (115 um squares) at the left, the header MH,
       the bias_q2 output on the lower edge above lna_core's bias_q2 port
   * - level_shifter (bias)
     - 16.0 by 12.0
     - (222.0, 204.0)
     - estimate: six devices
   * - level_shifter (load)
     - 16.0 by 12.0
     - (240.0, 204.0)
     - estimate: six devices

The coils are lumped models outside the cells, and the pad is 80 by 80 um at
(92.0, -130.0). The table below places their terminals and the output pin.

.. list-table::
   :header-rows: 1

   * - Part
     - Terminal
     - Position
   * - LB
     - pad, lna_core
     - (192.0, -90.0), (235.0, -10.0)
   * - LE
     - Q1's emitter, ground
     - (286.0, -2.0), (357.5, -2.0)
   * - Lload
     - collector, vcc_sw
     - (168.0, 46.0), (164.0, 64.0)
   * - Ltrap
     - x, y
     - (342.0, 100.0), (392.0, 100.0)
   * - rf_out pin
     -
     - (196.0, -80.0)

7.2 Routes
----------

Every top-level route is listed below. Where a route starts at a device
inside lna_core (cas, emit), its length is counted from the device, because
the extraction gives only capacitance and that stretch's inductance must
still be counted. Such a route is split at the cell's port: the stretch
inside the cell is a strap (inductance only, since the extraction holds its
capacitance) and the rest a route. The cascode strap is 8 um inside the
cell (Q2's emitter and Q1's collector to the right edge) and 19 um outside,
and the emitter strap 6 um inside (TopMetal2, 4.9 um wide) and 4 um
outside, so the trap's loop keeps its 102 pH.

.. list-table::
   :header-rows: 1

   * - Route
     - Net
     - From, to
     - Layer
     - Width (um)
     - Length (um)
     - L (pH)
     - C (fF)
   * - cas
     - cas
     - Q2's emitter, C_a
     - TopMetal1
     - 10
     - 27
     - 27
     - 2.7
   * - x_lead
     - x
     - C_a, Ltrap
     - TopMetal2
     - 6
     - 31
     - 31
     - 3.1
   * - y_lead
     - y
     - bank, Ltrap
     - TopMetal2
     - 6
     - 25
     - 25
     - 2.5
   * - return
     - vss
     - bank's vss, LE's ground end
     - TopMetal1
     - 10
     - 19
     - 19
     -
   * - x_pair
     - x
     - pair, Ltrap
     - TopMetal1
     - 3
     - 64
     - 64
     - 6.4
   * - y_pair
     - y
     - pair, Ltrap
     - TopMetal1
     - 3
     - 11
     - 11
     - 1.1
   * - pad
     - rf_in
     - pad, LB
     - TopMetal2
     - 10
     - 20
     - 20
     - 2.0
   * - in
     - in
     - LB, lna_core
     - TopMetal2
     - 10
     - 10
     - 10
     - 1.0
   * - emit
     - emit
     - Q1's emitter, LE
     - TopMetal1
     - 10
     - 10
     - 10
     - 1.0
   * - col
     - col
     - Ctank, Lload
     - TopMetal2
     - 10
     - 6
     - 6
     - 0.6
   * - vcc_sw
     - vcc_sw
     - Lload, CSW1 and CSW2
     - TopMetal2
     - 10
     - 10
     - 10
     - 1.0
   * - out
     - rf_out
     - Cout, rf_out pin
     - TopMetal2
     - 6
     - 80
     - 80
     - 8.0
   * - bias_q1
     - bias_q1
     - RBAL, lna_core
     - Metal3
     - 1
     - 6
     - 6
     - 0.6
   * - bias_q2
     - bias_q2
     - Rfeed in lna_core, lna_bias
     - Metal2
     - 0.6
     - 17
     - 17
     - 1.7
   * - iref_pair
     - iref_pair
     - lna_bias, pair
     - Metal3
     - 1
     - 220
     -
     - 22.0
   * - bias_on, bias_on_b, load_on, load_on_b
     - each
     - level shifter, lna_bias
     - Metal2
     - 0.5
     - 20 each
     -
     - 2.0 each
   * - bias_en
     - bias_en
     - pin, level shifter, bank
     - Metal3
     - 0.5
     - 520
     -
     - 52.0
   * - load_en
     - load_en
     - pin, level shifter
     - Metal3
     - 0.5
     - 120
     -
     - 12.0
   * - negr_en
     - negr_en
     - pin, pair
     - Metal3
     - 0.5
     - 30
     -
     - 3.0
   * - cap_trim[6:0]
     - each
     - pin, bank
     - Metal3
     - 0.5
     - 150 each
     -
     - 15.0 each
   * - tail_trim[4:0]
     - each
     - pin, pair
     - Metal3
     - 0.5
     - 35 each
     -
     - 3.5 each

The trap's loop holds the cascode route, both coil leads and the bank's
ground return, 102 um and 102 pH in all. Ltrap's body lies above its
terminals, between lna_bias and the pair. The pair's x and y ports are at
its lower-left corner, beside Ltrap's y terminal, so its leads are 64 and
11 um. They are outside the loop, in series with the pair's negative
resistance. With the capacitance on x and y they form a mode far above the
band, which must stay damped at every code (section 1.39).
Q2's base decoupling (Cq2, 3 pF) sits beside Q2 inside lna_core, and the
route from lna_bias reaches it through Rfeed (20 Ohm), so the route's
inductance no longer rings with Q2's base (the design review, item Q1; the
stability bench's kick case also runs it at 0.2 nH, section 1.29).

7.3 Loads inside the cells
--------------------------

Each net that a route inside an undrawn cell reaches has a capacitor to vss
in the cell's schematic, named Cwire_NET, with the route's length beside it.
The table below lists them. lna_core is drawn and simulated extracted, so
its schematic has none; its extracted wiring is 138.6 fF, of which bias_q1
(Q1's base) 34.9, col 33.3, base_q2 28.1, emit 23.2, cas 22.8, out 20.0,
in 10.9 and bias_q2 3.5 fF (``signoff extract`` of the analog
configuration, each net's capacitance to every other net and vss).

.. list-table::
   :header-rows: 1

   * - Cell
     - Net, length (um)
   * - lna_bias
     - vbias 60, ndiode 50, nbase 40, nemit 10, pemit 10, bias_q1 20,
       bias_q2 40, vcc_sw 250, hgate 150, load_down 120, pd1 5, pd2 5,
       bias_on_b 80, load_on_b 60, iref_pair 30
   * - level_shifter
     - in 10, in_b 8, out 10, out_b 10

bias_on and load_on reach no device in lna_bias.

7.4 Loads left out
------------------

The following are not estimated:

* Resistance of every route. The loop's straps are
  TopMetal (0.018 and 0.011 Ohm per square), 2 to 5 squares each, about
  0.2 Ohm in all, small against the trap coil's own series resistance
  (3.0 Ohm at 0.93 nH and Q = 10), and the tail trim takes up what remains.
* Inductance of the wiring inside the cells that is not a top-level route.
  The largest is col's 118 um of TopMetal2 in lna_core (about 118 pH, 3.9
  Ohm at 5.2 GHz), which lies in series with Q2's collector, a current
  source, and not in the load tank's loop.
* The supply rails (vcc, vdd, vss) and the pair's ground. The rails are a
  grid, and the pair's ground carries only its common-mode current, since
  x and y swing in antiphase.
* Coupling between routes, and wiring inside the drawn cells, which
  extraction already gives as capacitance only.

7.5 Trap coil
-------------

The trap coil (ltrap) is 0.93 nH, 70 pH less than before. That is the cut
which brings the notch back to its old place at the old codes, since the
coil's own inductance moves the notch more per pH than the routes' (section
1.24). The ac bench trimmed at cap codes 56, 26, 26, 103 and 104 (tt,
ss_cold, ss_hot, ff_cold, ff_hot), 23 or more from either end of the bank
(section 7.6).

7.6 Figures with the wire loads
-------------------------------

The ac bench was run at the five corners before the wire loads (trap coil
1 nH, the clean-clone ``.ci/run`` of commit f34dfb5) and after (trap coil
0.93 nH, the ``make release`` run of commit 66255be, with the damped routes
of section 1.25). The table below gives both, with the trim codes (cap,
tail).

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - gain_db
     - nf_db
     - rejection_db
     - s11_db
   * - tt
     - 58, 20 to 56, 20
     - 30.02 to 29.61
     - 2.041 to 2.096
     - 55.23 to 55.29
     - -24.53 to -21.18
   * - ss_cold
     - 28, 25 to 26, 25
     - 27.76 to 26.16
     - 1.825 to 1.891
     - 53.42 to 52.42
     - -15.29 to -14.33
   * - ss_hot
     - 28, 28 to 26, 28
     - 26.26 to 24.65
     - 2.898 to 3.007
     - 55.08 to 53.98
     - -12.99 to -12.29
   * - ff_cold
     - 105, 14 to 103, 14
     - 29.26 to 30.39
     - 1.393 to 1.416
     - 49.97 to 51.03
     - -13.95 to -14.39
   * - ff_hot
     - 106, 16 to 104, 16
     - 28.57 to 29.73
     - 2.163 to 2.206
     - 53.09 to 52.34
     - -16.86 to -18.58

The gain moved with the load tank's peak. The collector and vcc_sw routes
add 16 pH to Lload's 0.6 nH, and col's wiring adds about 14 fF to the tank,
so the peak moved 70 to 90 MHz down. At the ss corners the peak already lay
below the band (5.01 GHz at ss_hot), so the gain at 5.2 GHz fell, and at
the ff corners it lay above (5.35 GHz at ff_cold), so the gain rose. The
deck of the ac bench at ss_hot, run at the new codes with groups of loads
left out, split the 1.63 dB lost there as follows: 0.70 dB from the
collector and vcc_sw routes (peak from 4.99 to 4.93 GHz), 0.53 dB from the
input routes (pad, LB, Q1's emitter and base feed, 0.37 dB of it from the
emitter route, which adds 10 % to LE) and 0.46 dB from the capacitors in
the cells. The noise figure rose by up to 0.11 dB (ss_hot), 0.04 dB of it
from the input routes and 0.03 dB from the cells' capacitors, which lower
the input stage's gain. S11 at ss_hot moved by 0.70 dB: the cells'
capacitors (mostly 7.5 fF on Q1's base) made it 0.92 dB worse and the
emitter route 0.67 dB better, since it raises the input's real part toward
50 Ohm. At tt S11 moved from -24.5 to -21.2 dB for the
same reason the other way. The rejection moved by at most 1.1 dB, as the
gain at 5.2 GHz and the tank's selectivity at 3.5 GHz did. Every ac figure
still meets its row with a wide margin (lowest gain 24.65 dB against 18 dB,
highest noise figure 3.01 dB against 5 dB and the 4 dB stretch, worst S11
-12.29 dB against -8 dB, lowest rejection 51.03 dB against 35 dB).

8. Channels and large images
============================

8.1 Trim table
--------------

``make channels`` runs the trim search of the datasheet's trim procedure
for the image of each channel from 36 to 64 at the five corners, 40 runs of
benches/channel.sp, and writes build/channels/table.md. Its table is given in
the datasheet (section 6), from the run of commit c4af5ff on 2026-12-25, which
took about 22 minutes of CPU. Every channel met 35 dB, the lowest being
49.4 dB (channel 64, ss_cold), and every cap code lay at least 11 codes from
either end of the bank (channel 36, ff_cold). At ss_hot channel 36 trims at
tail code 27 of 31. Channel 40's codes are those of the ac bench, and
channels 36 and 64's those of the channels bench, in the same commit.

8.2 Rejection against image level
---------------------------------

``make image-sweep`` runs the two_tone bench at tt and ff_cold with the
image from -40 to -10 dBm in 5 dB steps, the wanted tone at -30 dBm, each
run after its own trim at 3.50 GHz. The table below is from its run of
commit c4af5ff on 2026-12-25, 14 runs of about 60 s of CPU each. The curve
is in the datasheet (section 4).

.. list-table::
   :header-rows: 1

   * - Image level
     - tt rejection
     - tt wanted gain
     - ff_cold rejection
     - ff_cold wanted gain
   * - -40 dBm
     - 55.9 dB
     - 29.44 dB
     - 55.8 dB
     - 30.00 dB
   * - -35 dBm
     - 55.5 dB
     - 29.41 dB
     - 55.7 dB
     - 29.98 dB
   * - -30 dBm
     - 54.9 dB
     - 29.34 dB
     - 54.1 dB
     - 29.92 dB
   * - -25 dBm
     - 53.0 dB
     - 29.11 dB
     - 48.2 dB
     - 29.73 dB
   * - -20 dBm
     - 49.9 dB
     - 28.50 dB
     - 40.7 dB
     - 29.19 dB
   * - -15 dBm
     - 46.8 dB
     - 27.64 dB
     - 35.0 dB
     - 28.38 dB
   * - -10 dBm
     - 42.4 dB
     - 27.07 dB
     - 31.1 dB
     - 27.81 dB

The rejection at ff_cold falls fastest, because the trap there trims at the
lowest tail code (14) and the pair's reach is smallest. The large-image row
(-20 dBm) holds 40.7 dB there, 5.7 dB above its limit. Above -20 dBm the
rejection is no longer set by the pair alone. Q1's own compression sets in
near the large-image row's level: the gain of the wanted tone is 1 dB below
its small-signal figure with an image of -19.7 dBm at tt and -18.8 dBm at
ff_cold, where the image asks Q1 for a peak current near its bias. With a
-15 dBm image the rejection is 35.0 dB at ff_cold and 46.8 dB at tt.

8.3 Model against transistors on the channels
---------------------------------------------

The model bench trims the whole circuit for channels 40, 36 and 64 and
compares the model's rejection at each channel's own codes with the
circuit's. The table below is from the clean-clone ``.ci/run`` of commit
8062360 on 2026-12-25. Each cell gives the model's rejection and the
circuit's, in dB. The model is within 0.45 dB of the transistors at every
corner and channel, and within 0.26 dB on gain at 5.2 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel 36
     - Channel 40
     - Channel 64
   * - tt
     - 55.75 / 55.79
     - 56.27 / 56.72
     - 53.37 / 53.25
   * - ss_cold
     - 54.50 / 54.83
     - 54.40 / 53.96
     - 49.81 / 49.42
   * - ss_hot
     - 53.15 / 53.36
     - 53.07 / 53.23
     - 49.97 / 50.16
   * - ff_cold
     - 50.79 / 51.06
     - 49.77 / 49.96
     - 49.84 / 49.93
   * - ff_hot
     - 51.99 / 52.25
     - 52.57 / 52.72
     - 51.84 / 51.86

9. Kicks above the band
=======================

The pair is a negative conductance far above the band, so every mode that
it can see is kicked at every tail code. ``make kick-sweep`` runs
benches/kick.sp, which trims the macro for one channel with the trim pins
held by kit inverters on vdd (30 fF of route each), sets the codes, kicks
the cascode node with 20 uA for 10 ps at a 1 ps largest step and compares
the peak-to-peak of x - y over 22 to 24 ns with that over 4 to 6 ns. The
table below is from its run of commit c4af5ff on 2026-12-25, 560 runs and
about 806 minutes of CPU. It kicked every tail code from 0 to 31 at the cap
codes that channels 36, 40 and 64 trim to at each corner. Each cell gives
the cap code, the largest growth over the 32 tail codes and the tail code
where it was read. Every ring decayed, the slowest at ss_hot, and the
largest ring left over 22 to 24 ns was 1.4e-8 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel 36
     - Channel 40
     - Channel 64
   * - tt
     - 66, 1.9e-5 at 0
     - 63, 1.8e-5 at 0
     - 37, 1.8e-5 at 1
   * - ss_cold
     - 37, 2.4e-5 at 0
     - 33, 2.5e-5 at 1
     - 15, 2.3e-5 at 0
   * - ss_hot
     - 34, 4.2e-4 at 0
     - 31, 4.2e-4 at 0
     - 13, 4.0e-4 at 0
   * - ff_cold
     - 116, 1.5e-5 at 0
     - 109, 1.6e-5 at 0
     - 72, 2.1e-5 at 0
   * - ff_hot
     - 115, 2.6e-5 at 3
     - 108, 2.7e-5 at 1
     - 71, 2.9e-5 at 3

The same run kicked the trimmed tail code and the one above for every
channel from 36 to 64 at the five corners, 80 runs. The largest growth was
3.4e-4 (channel 36 at ss_hot, tail code 27), and the rejection at the code
above was at least 45.5 dB (channel 64 at ff_cold). With the trim pins held
by gates the search trims within one code of the table of the datasheet's
section 6, whose search drives them through 1 kOhm.

The third part of ``make kick-sweep`` ties every trim pin to its level
through 1 Ohm (rail ties) or through 1 kOhm in place of the gates, and kicks
the trimmed tail code and the one above of channels 36 and 40 at the five
corners, 40 runs. It was run on its own on commit dbad3ae on 2026-12-25,
with the same command as the make target, in about 54 minutes of CPU. Every
ring decayed, the slowest again at ss_hot (growth 3.4e-4 with rail ties at
channel 36's trimmed code), and the rejection at the code above was at least
46.0 dB. With the 1 kOhm ties the search gave the same codes and rejection
as the ac and channels benches.

A part trimmed at one temperature and held at another was run by the same
bench. At ff MOS with bcs passives and HBT, 27 C, 1.80 V and 1.20 V, the
search gives cap_trim 108 and tail_trim 16 for channel 40 and 115 and 16 for
channel 36. Held at ff_cold (-40 C, 1.89 V, 1.26 V), those codes and the
tail code above decayed after the kick (growth at most 2.6e-6 and 3.1e-6),
with a rejection of 42.9 and 40.2 dB for channel 40 and 44.1 and 41.3 dB
for channel 36, against 50.0 and 51.1 dB at ff_cold's own codes. These runs
were made with ``signoff sim benches/kick_sweep.toml kick`` at the corner
ff_room of that file and then at ff_cold with hold_cap, hold_tail and
tail_step set, on commit c4af5ff.
