<!-- ----------------------------------------------------------------------- -->
<!-- README.md -- Zanotch image-reject LNA macro                             -->
<!-- ----------------------------------------------------------------------- -->

# Zanotch

Zanotch is a 5.2 GHz image-reject low-noise amplifier hard macro in IHP
SG13G2 for an 802.11a superheterodyne receiver with a 0.85 GHz IF and a
low-side LO, so the image lies at 3.5 GHz. One npn13G2 cascode amplifies the
wanted band into the mixer. A series LC trap on the cascode node sinks the
image current before it reaches the common-base device, and a cross-coupled
sg13_lv pair cancels most of the trap coil's loss. A 7-bit cap_cmim bank
places the notch and a 5-bit current DAC sets the pair's negative
resistance. Both are static trim pins. A SystemVerilog sequencer, clocked at
40 MHz, brings up the bias, then the load supply, then the pair, and takes
them down in reverse order. The nearest published design is the cascode with
a loss-cancelled notch in "Design of a Low-Noise Amplifier for 802.11a"
(sections 1.2, 1.3 and 2).

## 1. Block diagram

The signal path is shown below. Coils are lumped models (Q = 10 at 5.2 GHz)
outside the drawn core.

```
  vcc --[header, slow gate]-- vcc_sw --[Lload 0.6 nH]-- Q2 col --||-- rf_out (mixer: 1 kOhm || 200 fF)
                                 |                        |
                           pull-down in PD        Q2 base = vcc - 0.04 V
  rf_in --[LB 3.55 nH]--||-- Q1 base                      |
   pad, ESD      ballast from mirror         cas = Q1 col = Q2 emitter
  Q1 emitter --[LE 0.1 nH]-- vss                          |
                                                         C_a
                                                          |
                      negr_pair across x-y       x --[Ltrap 1 nH]-- y
                      current from vdd,                           |
                      reference from the vcc bias          C_b = fixed + 7-bit bank
                                                                 |
                                                                vss
```

## 2. Results

Every row below is judged by `signoff run signoff/zanotch.toml` at the five
corners, on the schematic netlists of the leaf cells. The trap's two cells
are drawn (section 2.1), but the macro's rows do not run on their extracted
netlists yet, because the operating point fails at some trim codes with the
extracted pair (design notes, section 1.16). The table's figures come from
the earlier clean-clone `.ci/run` of 2026-12-23 (876 s on 8 cores), before
the drawn core. The latest clean-clone run, on commit a3f1376 with the wire
load estimates removed from the schematics, took 930 s on 8 cores and ended
SIGNOFF OPEN for the macro and SIGNOFF PASS for the trap. In it every row
that the table gives as met was met again, with these worst figures that
moved: image_rejection_mismatch 53.1 dB (tt sample 7), function 40.9 dB
(ff_cold), function_typical 46.9 dB and rejection_at_ready 40.9 dB (ff_cold).
Every figure in this table is from the schematic. "Worst" is the worst
corner or mismatch sample.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| gain | at least 18 dB | 29.9 dB | 26.1 dB, ss_hot | schematic | met |
| noise_figure | at most 5 dB | 2.09 dB | 3.01 dB, ss_hot | schematic | met |
| noise_figure_stretch | at most 4 dB (stretch) | 2.09 dB | 3.01 dB, ss_hot | schematic | met |
| image_rejection | at least 35 dB | 55.9 dB | 50.6 dB, ff_cold | schematic | met |
| image_rejection_mismatch | at least 35 dB, 10 samples | | 55.0 dB, tt sample 1 | schematic | met |
| input_match | at most -8 dB | -24.8 dB | -13.0 dB, ss_hot | schematic | met |
| iip3_stretch | at least -12 dBm (stretch, tt) | -10.8 dBm | | schematic | met |
| power | at most 26 mW (tt) | 15.0 mW | | schematic | met |
| powerdown_current | at most 2 uA at 85 C | | 0.85 uA, ff at 85 C | schematic | met |
| powerdown_from_on (own row) | at most 2 uA at 85 C | | | schematic | open, the transient does not converge (pending) |
| wakeup | at most 1 us | 0.38 us | 0.39 us, ss_cold | schematic | met |
| stability | at most 1 mV | 3.3e-8 mV | 7.1e-5 mV, ff_hot | schematic | met |
| stability_mismatch | at most 1 mV, 10 samples | | 3.8e-8 mV, tt sample 9 | schematic | met |
| vce_max | at most 1.5 V | 1.20 V | 1.40 V, ff_cold | schematic | met |
| vce_reset_from_on (own row) | at most 1.5 V | 1.20 V | 1.39 V, ff_cold | schematic | met |
| function_typical | at least 35 dB (tt) | 48.1 dB | | schematic | met |
| function | at least 35 dB | 48.1 dB | 41.4 dB, ff_cold | schematic | met |
| rejection_at_ready (own row) | at least 35 dB | 47.9 dB | 41.3 dB, ff_cold | schematic | met |
| model_agreement | at most 1 dB | | | model | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built, pending |
| route_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | | | | not built, pending |

The wakeup bench runs with Gear integration (design notes, section 4),
which reads the time-domain rejection 2 to 4 dB below the trapezoidal
rule's figures of an earlier run of the same circuit. The pd bench's worst
figure is the same at ff_cold and ff_hot because its row holds 85 C at every
corner. The crossing and Monte Carlo records are in the design notes,
sections 4 and 5.

### 2.1 Drawn core

The trap's two leaf cells are drawn by the Magic Tcl scripts in `layout/`
on the kit's device generators. The pair's NMOS are one common-centroid row
(ABBA halves of 12 fingers, a dummy finger at each end, a substrate tap
ring), and the PMOS DAC is an array of 2 um by 1 um units with each bit
mirrored about the array's centre and a dummy ring. The bank's 127 unit
capacitors form one 16 by 8 common-centroid array inside a ring of dummy
units, with C_a and C_fix beside it. `signoff run signoff/trap.toml` checks
both cells, with figures from the same clean-clone run, which ended SIGNOFF
PASS for the trap.

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| notch_capbank | 190.3 x 86.2 um | 16404 um2 | 714.7 fF | 0 errors | match |
| negr_pair | 134.9 x 206.4 um | 27835 um2 | 1483.1 fF | 0 errors | match |

The trap's own rows, each on one extracted cell with its fixture at the
five corners, are listed below.

| Row | Limit | Worst | Netlist | Status |
|---|---|---|---|---|
| bank_monotonic (smallest code step over the mean step) | at least 0.5 | 0.603, ff_cold | extracted | met |
| pair_settling (pair current within 1 % after negr_en, tail code 31) | at most 100 ns | 78.6 ns, ss_cold | extracted | met |

The extraction adds 117 fF on x and 118 fF on y in the pair, and 19 fF on x
and 174 fF on y in the bank, of which 130 fF couples y to the bank's own
switch nodes. The planted fault that swaps the pair's cross-coupling in its
layout script is caught by LVS. Plots of both layouts are in
`doc/layout_notch_capbank.png` and `doc/layout_negr_pair.png`, made by
`make layout-png`.

## 3. Ports

The macro's ports are listed below. Logic inputs are 1.2 V CMOS levels.

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input pad, 50 Ohm source |
| rf_out | output | to the mixer input, AC coupled |
| vcc, vdd, vss | supply | 1.8 V (cascode, bias, level shifters), 1.2 V (pair, trim, logic), ground |
| clk | input | 40 MHz sequencer clock. It must run while enable is high and for at least 12 cycles after enable falls, or the amplifier stays on |
| rst_n | input | asynchronous reset, active low, clears every enable at once |
| enable | input | asynchronous, 1 turns the amplifier on |
| cap_trim[6:0] | input | static notch capacitor code |
| tail_trim[4:0] | input | static pair current code |
| ready | output | asserted once the notch is enabled and settled |

## 4. Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with
XSPICE and OSDI, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys with
read_slang and the `signoff` command. `signoff` is the project's sign-off tool. It judges every
figure against the locked limits of the specification, and only a run whose
last line reads SIGNOFF PASS is signed off.

```
make sim     # every bench at tt, then the table of results
make layout  # both drawn cells into build/layout/ (CELL.mag, CELL.gds)
make test    # build from source, unit tests, signoff run on signoff/*.toml, open items
```

`.ci/run` installs what it needs and calls `make test`.

## 5. Verification

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at the five
corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot). The ac
and stability benches also run 10 fixed-seed mismatch samples at tt. Every
bench that needs a trimmed part first runs the trim search in its own
`.control` block. The wakeup bench runs the sequencer from `rtl/` in Icarus
through d_cosim, and its outputs pass kit buffer cells at transistor level.
The pd bench runs the sequencer synthesised by Yosys to kit cells, at
transistor level with clk running, from a power-down operating point at the
trim codes of highest current (cap code 0, tail code 31, design notes
section 1.10). The pd_from_on bench powers the macro up and down through
the same sequencer and averages the current 2 to 3 us after bias_en falls.

Records too long for CI are make targets, and the design notes keep their
results, failures too. `make crossings` runs the ac, stability, swing and pd
benches at six crossings of the specification's ranges, `make montecarlo`
runs the ac bench with 100 fixed-seed mismatch samples at tt and ff_cold,
and `make pd-sweep` runs the pd bench over a grid of trim codes at ff_hot.
`make sim` runs every bench at tt side by side, one ngspice each.

That whole sign-off, `.ci/run` from a clean clone with one planted-fault
rerun, took 876 s on 8 cores on 2026-12-23, of which the spec check took
844 s. A 2-core machine is expected to need about four times as long, above
the 30-minute aim. The wakeup bench is the longest run, under 14 minutes
at one corner with Gear integration.

Rows not met yet, and parts of the specification not built yet, are listed
in `signoff/pending`, which `make test` prints.
