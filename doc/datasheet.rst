.. ---------------------------------------------------------------------------
.. datasheet.rst -- Zanotch image-reject LNA macro datasheet
.. ---------------------------------------------------------------------------

=====================================================
Zanotch 5.2 GHz image-reject LNA macro, IHP SG13G2
=====================================================

1. Description
==============

Zanotch is a low-noise amplifier hard macro for an 802.11a superheterodyne
receiver with a 0.85 GHz IF and a low-side LO, so the image lies at 3.5 GHz.
A single npn13G2 cascode amplifies the 5.15 to 5.35 GHz band from the input
pad into the mixer. A series LC trap on the cascode node sinks the image
current before it reaches the common-base device. A cross-coupled sg13_lv
NMOS pair cancels most of the trap coil's loss, so the notch is deep enough
for 35 dB of image rejection after trim. A 7-bit cap_cmim bank places the
notch and a 5-bit current DAC sets the pair's negative resistance. Both are
static trim pins. The notch is trimmed for each channel from 36 to 64, whose
images lie from 3.48 to 3.62 GHz, and keeps 35 dB with a -20 dBm image
beside the largest wanted input. A SystemVerilog sequencer clocked at 40 MHz brings up the
bias, the load supply and the pair in that order and takes them down in
reverse.

The signal path is shown below. The four coils are lumped models with a Q
of 10 at 5.2 GHz, outside the drawn core.

::

  vcc --[header]-- vcc_sw --[Lload 0.6 nH]-- Q2 collector --||-- rf_out (mixer: 1 kOhm || 200 fF)
  rf_in --[LB 3.25 nH]--||-- Q1 base            Q2 base at vcc - 0.04 V
  Q1 emitter --[LE 0.1 nH]-- vss                 cas = Q1 collector = Q2 emitter
                                                   |
                                                  C_a
                                                   |
                        negr_pair across x, y      x --[Ltrap 0.93 nH]-- y
                                                                      |
                                                          C_fix + 7-bit bank
                                                                      |
                                                                     vss

2. Ports
========

The macro's ports are listed below. Logic inputs are 1.2 V CMOS levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - RF input pad with 2 kV ESD diodes, for a 50 Ohm source
   * - rf_out
     - output
     - to the mixer input, AC coupled
   * - vcc
     - supply
     - 1.8 V: cascode, bias and level shifters
   * - vdd
     - supply
     - 1.2 V: pair, trim switches and logic
   * - vss
     - supply
     - ground
   * - clk
     - input
     - 40 MHz sequencer clock; it must run while enable is high and for at
       least 12 cycles after enable falls
   * - rst_n
     - input
     - asynchronous reset, active low, clears every enable at once; it must
       be held low until both vcc and vdd are up
   * - enable
     - input
     - asynchronous; 1 turns the amplifier on
   * - cap_trim[6:0]
     - input
     - static notch capacitor code
   * - tail_trim[4:0]
     - input
     - static pair current code
   * - ready
     - output
     - asserted once the pair is on and the image rejection has settled

3. Operating conditions
=======================

Every figure of section 4 is held at the five corners below. The trap's
MIM capacitors and rppd resistors follow the passives' corner, and the
npn13G2 devices the HBT corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Passives, HBT
     - vcc
     - vdd
     - Temperature
   * - tt
     - tt
     - typical
     - 1.80 V
     - 1.20 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 1.71 V
     - 1.14 V
     - -40 C
   * - ss_hot
     - ss
     - wcs
     - 1.71 V
     - 1.14 V
     - 85 C
   * - ff_cold
     - ff
     - bcs
     - 1.89 V
     - 1.26 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 1.89 V
     - 1.26 V
     - 85 C

4. Electrical characteristics
=============================

Every row of the specification, and the project's own rows, is listed below
with its limit, its typical figure, its worst figure and where that was met,
from the clean-clone ``.ci/run`` of commit 8062360 on 2026-12-25. The
Netlist column is the sign-off's own label. "schematic" marks the transistor
rows, simulated with the three drawn cells (lna_core, notch_capbank,
negr_pair) as extracted (section 8) and the cells that are not drawn yet
(lna_bias, level_shifter) from their schematics, with wire loads estimated
from a floorplan of the macro, series inductance included, on their nets and
on the routes between the cells. model_agreement and model_gain are figures
of the behavioural model (section 7) on block runs of that same netlist, and
"configured" marks the logic and flow rows (section 9), which no process
corner bears on. Every row is met and none is open (section 10). Stretch
rows gate nothing.

.. include:: results_zanotch.rst

Gain is the voltage gain from the matched input pad to the mixer input
(1 kOhm in parallel with 200 fF). Image rejection is the gain at 5.2 GHz
less the highest gain from 3.49 to 3.51 GHz, after that corner's trim. The
noise figure is estimated from ngspice's .noise with a noiseless source
resistor, integrated over 5.19 to 5.21 GHz. The function rows are the
wanted over image output ratio in the time domain for equal -30 dBm tones
after wake-up, and rejection_at_ready is the same ratio in the first 20 ns
after ready rises.

The stability rows are run with every trim pin held by a kit inverter
(sg13g2_inv_1) on vdd with 30 fF of route, as logic on the chip holds them,
and the other rows with every trim pin driven from the 1.2 V rail through
1 kOhm. stability is the largest ring on x - y 0.5 us after the pair is
enabled at the trimmed tail code and the one above, or with the bias off,
and the largest ring that the small kicks below leave over 22 to 24 ns.
kick_growth is the largest ratio of the x - y ring over 22 to 24 ns to that
over 4 to 6 ns after a 20 uA, 10 ps kick into the cascode node with a 1 ps
largest step, at channel 40's and channel 36's trimmed codes and one tail
code above each. A ratio below 1 is a ring that decays. stability_kick is
the cascode node's ring 4 to 5 ns after a 2 mA kick, with Q2's base route
at its floorplan length and at 0.2 nH.

The channel rows hold the band-edge channels, each at its own trimmed codes
(section 6). channel36_rejection is the gain at 5.18 GHz less the highest
gain within 10 MHz of 3.48 GHz, and channel64_rejection the same at 5.32
and 3.62 GHz. The code margins are each channel's cap_trim distance from
the nearer end of the bank. large_image_rejection is the gain at 5.2 GHz
less the gain at 3.5 GHz from a two-tone transient after the 3.50 GHz trim,
with the -30 dBm wanted tone (802.11a's largest in-band input) and a
-20 dBm image from one 50 Ohm source, projected over the last 20 ns of a
40 ns run. The pair's negative resistance falls as its swing grows, so the
rejection falls with the image's level, as the curve below shows.

The curves below are from the curves bench after each corner's own trim,
at tt and at the corners of lowest gain (ss_hot) and lowest rejection
(ff_cold), and from the wakeup bench at tt.

.. figure:: plot_gain_s11.png

   Gain and S11 from 3 to 6 GHz (make plots, 2026-12-25, commit c4af5ff).

.. figure:: plot_nf.png

   Noise figure from 5.0 to 5.4 GHz (make plots, 2026-12-25, commit c4af5ff).

.. figure:: plot_rejection_codes.png

   Image rejection against cap_trim, 12 codes either side of each corner's
   trimmed code at its trimmed tail code (make plots, 2026-12-25, commit c4af5ff).

.. figure:: plot_wakeup.png

   Wake-up at tt: the enables and the wanted over image output ratio in
   10 ns windows (make plots, 2026-12-25, commit c4af5ff).

.. figure:: plot_image_level.png

   Image rejection against the image's level at 3.5 GHz, with the -30 dBm
   wanted tone at 5.2 GHz, at tt and ff_cold. The large-image row's limit
   applies at -20 dBm (make image-sweep, 2026-12-25, commit c4af5ff).

5. Power states and sequencing
==============================

In power-down the vcc_sw header is open and vcc_sw is held at ground, both
HBT bases are pulled down, the pair has no reference current and every DAC
gate is at vdd, so every HBT node sits at ground and only leakage flows.
Power-up runs in three phases. bias_en releases the bases and starts the
bias reference. load_en then closes the header, whose gate is slowed to a
ramp of about 20 ns so that vcc_sw rises without ringing the load tank.
negr_en last turns the pair on, and ready follows once the pair's current,
and with it the notch, has settled. Power-down runs in reverse, and the
header opens before the bases fall.

The sequencer synchronises enable in two flops and then counts clk cycles
as listed below. A new enable during a count restarts the sequence from the
current phase, and rst_n clears every output at once.

rst_n must be held low until both supplies are up. The flops power up in
any state, and with enable low and stay_awake low the clock is gated, so a
state with an enable set would hold until enable first rises and the
power-down current would not be met.

.. list-table::
   :header-rows: 1

   * - Event
     - Output
     - Cycles of clk
     - Time at 40 MHz
   * - enable rises, after the synchroniser
     - bias_en rises
     - 2 to 3
     - 50 to 75 ns
   * - bias_en rises
     - load_en rises
     - 4
     - 100 ns
   * - load_en rises
     - negr_en rises
     - 8
     - 200 ns
   * - negr_en rises
     - ready rises
     - 4
     - 100 ns
   * - enable falls, after the synchroniser
     - negr_en and ready fall
     - 2 to 3
     - 50 to 75 ns
   * - negr_en falls
     - load_en falls
     - 2
     - 50 ns
   * - load_en falls
     - bias_en falls
     - 4
     - 100 ns

The clock passes an sg13g2_and2_1 and then an sg13g2_lgcp_1 gate, both
enabled while enable is high or while a flop (stay_awake) holds that the
state was away from idle at the last edge, so an idle sequencer draws no
clock power. clk must therefore keep running for at least 12 cycles after
enable falls. If it stops earlier, the enables freeze and the amplifier
stays on. The logic bench checks the sequence on the RTL and also on the
synthesised netlist at gate level in Icarus (section 9).

6. Trim procedure
=================

The notch is trimmed for each part and channel with the amplifier on and a
tone at the channel's image into the pad, watching the image at the mixer
input. With the 0.85 GHz IF and a low-side LO the image lies 1.7 GHz below
the wanted channel, from 3.48 GHz (channel 36) to 3.62 GHz (channel 64).
The codes are found at the temperature and supplies of use, because the
table's tail codes move by up to three codes between -40 and 85 C, and a
code held from another temperature gives up rejection. A fast part (ff MOS,
bcs passives and HBT) trimmed at 27 C, 1.80 V and 1.20 V takes cap_trim 108
and tail_trim 16 for channel 40. Held at -40 C, 1.89 V and 1.26 V, those
codes and the tail code above still decay after a kick, with 42.9 dB of
rejection against 50.0 dB when trimmed there (design notes, section 9).

1. Set tail_trim to 16 and search cap_trim by bisection for the notch
   nearest the image. The bank's code steps are monotonic after extraction
   (the trap sign-off's bank_monotonic row), so bisection holds.
2. At that cap_trim, step tail_trim from 0 to 31 and keep the code of the
   lowest image gain over the image +-10 MHz.
3. At that tail_trim, try cap_trim 4 codes either side and keep the best.

Every tail code from 0 to 31 leaves a kick decaying at the cap codes of
channels 36, 40 and 64 at the five corners, so the search may step through
the whole DAC. The trimmed code and the one above decay with the trim pins
held by logic gates for every channel, and tied to the rails or driven
through 1 kOhm for channels 36 and 40 (design notes, section 9). This is the search that every
bench runs in its own deck, for the 5.2 GHz channel (channel 40, image
3.50 GHz) unless the bench names another. The codes found for each channel
from 36 to 64 at the five corners are listed below, from ``make channels``
on commit c4af5ff on 2026-12-25 (design notes, section 8.1). Each cell gives
cap_trim, tail_trim and the rejection in dB at those codes, which is the
gain at the wanted channel less the highest gain within 10 MHz of its
image. Every cap code lies at least 11 codes from either end of the bank,
and the lowest rejection is 49.4 dB.

.. list-table::
   :header-rows: 1

   * - Channel
     - Wanted
     - Image
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 36
     - 5.18 GHz
     - 3.48 GHz
     - 67 / 19 / 55.8
     - 37 / 24 / 54.8
     - 34 / 27 / 53.4
     - 116 / 14 / 51.1
     - 115 / 16 / 52.3
   * - 40
     - 5.20 GHz
     - 3.50 GHz
     - 63 / 19 / 56.7
     - 34 / 24 / 54.0
     - 31 / 27 / 53.2
     - 109 / 14 / 50.0
     - 108 / 16 / 52.7
   * - 44
     - 5.22 GHz
     - 3.52 GHz
     - 57 / 19 / 54.5
     - 31 / 24 / 54.2
     - 28 / 26 / 53.4
     - 102 / 13 / 50.5
     - 102 / 15 / 52.9
   * - 48
     - 5.24 GHz
     - 3.54 GHz
     - 53 / 18 / 56.4
     - 27 / 23 / 54.5
     - 24 / 26 / 54.1
     - 96 / 13 / 51.7
     - 95 / 15 / 53.4
   * - 52
     - 5.26 GHz
     - 3.56 GHz
     - 49 / 18 / 55.1
     - 24 / 22 / 53.5
     - 21 / 25 / 52.3
     - 89 / 13 / 50.4
     - 88 / 15 / 52.4
   * - 56
     - 5.28 GHz
     - 3.58 GHz
     - 46 / 17 / 55.5
     - 21 / 22 / 52.0
     - 18 / 24 / 50.9
     - 83 / 12 / 50.3
     - 83 / 14 / 54.5
   * - 60
     - 5.30 GHz
     - 3.60 GHz
     - 41 / 17 / 54.1
     - 18 / 21 / 51.5
     - 16 / 24 / 51.3
     - 78 / 12 / 50.6
     - 77 / 14 / 53.4
   * - 64
     - 5.32 GHz
     - 3.62 GHz
     - 38 / 17 / 53.3
     - 15 / 22 / 49.4
     - 13 / 23 / 50.2
     - 72 / 12 / 49.9
     - 71 / 14 / 51.9

The channels bench of the sign-off runs the same search for channels 36
and 64 at every corner and holds each channel's rejection to at least
35 dB and its cap code to at least 8 codes from either end of the bank
(section 4).

7. Behavioural model
====================

model/zanotch_model.sv is a real-number SystemVerilog model for the chip's
top-level simulations. It carries the wanted and the image tone as real
amplitudes, from the pad (wanted_in, image_in) to the mixer input
(wanted_out, image_out), and has the macro's logic ports and a channel
input. Its logic is the sequencer's own RTL. The gain at each tone is the
magnitude of a product of block figures, each a complex number from a short
AC run of its own blocks at the corner:

* gm, the input stage's transconductance from the pad into an AC-grounded
  collector,
* share, the part of Q1's current that reaches Q2's collector, which is
  pass x Zt / (Zt + node), where node is the cascode node's impedance
  without the trap, pass the part of a current into that node that reaches
  Q2's collector, and Zt the trap's impedance,
* load, the collector's transimpedance into the mixer input.

gm, node, pass and load are read on 10 MHz grids from 3.44 to 3.68 GHz and
from 5.12 to 5.36 GHz and interpolated. The trap follows the trim pins as
they are set. Zt is C_a in series with the bank's resistance and
capacitance at the applied cap_trim, from one run of notch_capbank alone over
all 128 codes, and with the coil and the pair at the applied tail_trim. The
coil and pair's impedance is the trap's own, less C_a and the bank, from runs
of the trap at every sixteenth cap code, at code 127 and at the trimmed code,
at each of the 32 tail codes and with the pair off. Between those cap codes
it is taken by the bank's capacitance. So a simulation that steps the codes
or changes channel sees the notch move.

The channel input takes the 802.11a channel number (36 to 64, 0 for channel
40 at 5.20 GHz). The wanted tone is at 5.000 GHz plus 5 MHz times the
channel and the image 1.7 GHz below it. The rejection is the gain at the
wanted tone less the highest gain over the image +-10 MHz. After load_en
the gain follows the load supply's first-order settling, and after negr_en
the share moves from its pair-off to its pair-on figure with the pair's own
time constant, so the model's rejection when ready rises can be judged. The
model also brings out the sequencer's enables and its present gain_db,
rejection_db and settled_rejection_db for benches.

The parameters come from a text file given by the PARAMS parameter, one
name and value to a line. The model stops at time zero if the file is
missing, a line does not parse or a figure is absent. The model bench
(benches/model.py) writes one file for each corner from its own trim
searches and block runs, and model/params_tt.txt is the typical one, remade
by ``make model-params``.

The model bench also runs the whole circuit's AC gain at 5.2 GHz at the same
codes, in a separate simulation, and prints the difference as gain_error_db.
Its figures at each corner are listed below, from the clean-clone
``.ci/run`` of commit 8062360 on 2026-12-25. wakeup_us is the model's
time from enable to within 1 dB of its final gain. The block runs carry the
same route estimates as the macro, and the pair's time constant is taken
with the trap in place. The model's rejection for channels 36, 40 and 64
was within 0.5 dB of the circuit's at every corner, each at its own codes
(design notes, section 8.3).

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_db
     - gain_error_db
     - rejection_db
     - wakeup_us
     - Load supply tau
     - Pair tau
   * - tt
     - 30.18
     - 0.12
     - 56.27
     - 0.362
     - 34.6 ns
     - 5.5 ns
   * - ss_cold
     - 28.29
     - 0.03
     - 54.40
     - 0.365
     - 43.1 ns
     - 7.9 ns
   * - ss_hot
     - 26.84
     - 0.15
     - 53.07
     - 0.366
     - 40.1 ns
     - 7.7 ns
   * - ff_cold
     - 29.36
     - 0.26
     - 49.77
     - 0.265
     - 29.9 ns
     - 4.6 ns
   * - ff_hot
     - 28.64
     - 0.23
     - 52.57
     - 0.277
     - 28.2 ns
     - 4.2 ns

With the load tank's capacitor doubled (the planted fault of section 10),
the model's gain at tt falls to 14.1 dB and the circuit's to 14.1 dB in the
same run, so gain_error_db stays small while the model_gain row fails.

8. Layout
=========

The amplifier core and the trap's two leaf cells are drawn by short Magic
Tcl scripts on the kit's device generators (``make layout``), with the
helpers they share in layout/draw.tcl. In lna_core, Q1 (Nx=10) and Q2
(Nx=5) are the kit's npn13G2 KLayout PCells, written into build/ by
scripts/hbt_gds.py and read into Magic unchanged. Q2 sits upside down on
Q1, so Q1's collector and Q2's emitter share one Metal2 sheet that runs
about 8 um to the cascode port at the right edge, where the bank abuts.
Q1's emitter leaves on TopMetal2, 4.9 um wide and 5.6 um long. Cq2 (3 pF)
lies directly above Q2 with Rfeed (20 Ohm) at its far side, and Ctank sits
on Cout at the col port, with a grounded strip between them and Cdc. The pair's two 60 um NMOS are one
common-centroid row of ABBA halves of 6 fingers, with a 60 um gate
capacitor on x at one end and one on y at the other, and a dummy finger at
each end, in a substrate tap ring. The row sits at the cell's corner above
the DAC's top end, where x and y leave the cell on Metal4, so the macro
places the pair at the trap coil's terminals with leads of 64 and 11 um. The PMOS current DAC is an array of 2 um
by 1 um units of 20 uA with each bit mirrored about the array's centre and a
ring of dummy units. The bank's 127 unit capacitors of 3.6 um form one 16 by
8 common-centroid array inside a ring of dummy units, with C_a and C_fix
(four units of 16.8 um) beside it. The rest of the
macro (the bias, the level shifters and the four coils) is not drawn yet.

The size and wiring of each drawn cell are listed below, from the
clean-clone ``.ci/run`` of commit 8062360 on 2026-12-25 (``signoff run
signoff/trap.toml``), with the device count of the sign-off's LVS match.
Every cell has no DRC error in the kit's KLayout deck and matches its
schematic in LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Wiring capacitance
     - Devices in LVS
   * - notch_capbank
     - 185.4 x 86.3 um
     - 16000 um2
     - 743.2 fF
     - 26
   * - negr_pair
     - 135.3 x 214.8 um
     - 29066 um2
     - 1499.2 fF
     - 75
   * - lna_core
     - 126.0 x 70.0 um
     - 8820 um2
     - 138.6 fF
     - 8

Each cell also has a row of its own, simulated with that cell extracted and
its fixture alone at the five corners, as listed below.

.. include:: results_trap.rst

bank_monotonic is the smallest step of the bank's capacitance at y over all
128 codes as a share of the mean step. The search bisects, so the steps must
stay monotonic, and a step above half the mean keeps a margin for the
coupling of the unit straps. pair_settling is the time for the pair's
current to come within 1 % of its final value after negr_en at tail code
31, against the 100 ns from negr_en to ready.

.. figure:: layout_notch_capbank.png

   notch_capbank as drawn by layout/notch_capbank.tcl (make layout-png).

.. figure:: layout_negr_pair.png

   negr_pair as drawn by layout/negr_pair.tcl (make layout-png).

.. figure:: layout_lna_core.png

   lna_core as drawn by layout/lna_core.tcl (make layout-png).

The macro's benches simulate the trap's cells as Magic extracts them
(capacitance only), with parallel fingers and MIM units merged into one
device each by scripts/merge_fingers.py, because ngspice's operating point
failed with the pair's 582 separate devices. Every extracted capacitor is
kept. lna_core is simulated as the sign-off extracts it (capacitance only),
since it has no parallel devices to merge. Its straps' inductance, which no
extraction here gives, stays in the top level: the cascode strap's 8 um and
the emitter strap's 6 um inside the cell are series inductors at its ports
(design notes, section 7.2).

9. Logic views
==============

The sequencer is checked by a Verilator bench around the model
(tb/logic/logic_bench.sv) and by a reset test in Icarus
(tb/logic/reset_test.sv), both run by the logic bench. The bench compares
every output with the specified sequence one picosecond after each clk edge
through power-up, power-down, a new enable during each count, rst_n from
every state, a stopped clock, enable changing while clk is high and random
enables, and checks at every sample that negr_en is never high while bias_en
or load_en is low and that ready is high only while the model's rejection is
within 1 dB of its settled figure. At tt the pair settles in about 9 ns, so
the ready check alone would still pass a ready count of 2. The count check
catches that, and the wakeup bench's rejection_at_ready row holds the
transistors at every corner. The reset test starts every flop unknown,
asserts rst_n with clk running and counts outputs that are X or Z from then
on.

The logic bench also runs the same bench in Icarus on the gate-level netlist
that Yosys writes beside the SPICE netlist (``make
build/synth/sequencer.v``), with the kit's Verilog cell models. The models
have zero delay, so enable and rst_n change at least 1 ns from either clk
edge and the outputs are sampled 1 ps after each edge, on a 1 ps time step.
The bench's failures figure is the sum of both runs. A missing, stale or
unbuilt netlist fails the bench, as does a check that ran other cases than
on the RTL. The cases of each check are listed below, the same in both
runs. The last two checks are watched through every case.

.. list-table::
   :header-rows: 1

   * - Check
     - Cases
   * - power_up_order
     - 4
   * - power_down_order
     - 9
   * - restart_during_count
     - 200
   * - reset_from_every_state
     - 70
   * - clock_stop_after_12_cycles
     - 94
   * - enable_with_clock_high
     - 4
   * - random_enable
     - 10
   * - pair_needs_bias_and_load
     - 391
   * - ready_when_settled
     - 391

The sequencer also runs through the kit's stock OpenROAD flow at 40 MHz
(flow/, ``make flow``) with the slow and fast Liberty corners and a 5 %
derate. The timer cuts a loop from stay_awake through awake's OR gate and
the clock gate back to stay_awake's clock pin, so the path from stay_awake
into the clock stop and the clock gate's enable is not timed by the flow.
It has most of a period for setup, and hold is met because stay_awake's
clock arrives after the gate's, by reasoning rather than by timing.
The flow's figures are listed below, from the clean-clone ``.ci/run`` of commit 8062360 on 2026-12-25. Both
slacks are hold slacks; the setup slack is above 18 ns at both corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - route_violations
     - 0
     - 0
   * - slack_slow_ns (slow corner, 1.08 V, 125 C)
     - at least 0
     - 0.270
   * - slack_fast_ns (fast corner, 1.32 V, -40 C)
     - at least 0
     - 0.116

10. Sign-off and open items
===========================

The figures of section 4 come from ``signoff run signoff/zanotch.toml``,
which judges every row at the five corners and the mismatch samples against
the specification's locked limits. The trap's cells are also judged alone
by ``signoff run signoff/trap.toml``. ``.ci/run`` runs both from a clean
clone, and ``make release`` runs both again with ``--release``, which bars
any open item.

The clean-clone ``.ci/run`` of commit 8062360 on 2026-12-25 took 1880 s on
8 cores, of which the macro's spec check took 1564 s and its fault runs
242 s, and ended SIGNOFF PASS on both configurations. Its figures are the
ones quoted here unless a section names another run. It is the first run
with the pair at the trap coil's terminals and the stability bench's small
kicks. The macro's benches take about 203 minutes of CPU, one thread a run,
so a machine with 2 cores is expected to need about 102 minutes for the
spec check. ``make release`` was not run on this commit.

Four faults are planted as patches and each must be caught. The table
below gives what caught each in that run.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
   * - the pair wired diode-connected, in schematic and layout
     - image_rejection
     - 17.4 dB at ff_cold
   * - the load tank's capacitor doubled, in schematic and layout
     - gain
     - 10.1 dB at ss_hot
   * - the load tank's capacitor doubled, in schematic and layout
     - model_gain
     - 10.2 dB at ss_hot
   * - the pair's cross-coupling swapped in its layout script
     - LVS of negr_pair
     - devices wired differently
   * - the sequencer enabling the pair with the bias
     - logic_bench
     - 1564 failed checks, RTL and gates together

No row is open and the list of open items (signoff/pending) is empty.
The project's own rows for the channels (channel36_rejection,
channel64_rejection and the two code margins), for a large image
(large_image_rejection) and for the small kicks (kick_growth) are met at
the five corners.
powerdown_from_on, the project's own row for the power-down current reached
from on through the sequencer, is met at the five corners at 85 C, at
0.32 uA at tt and 1.15 uA at ff. What the sign-off does not cover yet is
named in sections 1 and 8 and in the design notes (section 7): lna_bias
and the level shifters are simulated from their schematics with wire loads
estimated from a floorplan rather than extracted, the inductance of every
strap and route is an estimate, and the coils are lumped models.
