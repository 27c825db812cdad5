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
                           pull-down in PD        Q2 base = vcc - 0.16 V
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
corners, on the schematic netlists of the leaf cells (no layout is drawn
yet). The figures come from the clean-clone `.ci/run` of 2026-12-23 that
ended SIGNOFF OPEN in 876 s, and an earlier one gave the same figures. Every
figure is from the schematic. "Worst" is the worst corner or mismatch
sample.

| Row | Limit | tt | Worst | Netlist | Status |
|---|---|---|---|---|---|
| gain | at least 18 dB | 29.9 dB | 26.1 dB, ss_hot | schematic | met |
| noise_figure | at most 5 dB | 2.09 dB | 3.00 dB, ss_hot | schematic | met |
| noise_figure_stretch | at most 4 dB (stretch) | 2.09 dB | 3.00 dB, ss_hot | schematic | met |
| image_rejection | at least 35 dB | 55.7 dB | 50.3 dB, ff_cold | schematic | met |
| image_rejection_mismatch | at least 35 dB, 10 samples | | 54.5 dB, tt sample 6 | schematic | met |
| input_match | at most -8 dB | -24.2 dB | -12.8 dB, ss_hot | schematic | met |
| iip3_stretch | at least -12 dBm (stretch, tt) | -9.8 dBm | | schematic | met |
| power | at most 26 mW (tt) | 14.6 mW | | schematic | met |
| powerdown_current | at most 2 uA at 85 C | 0.67 uA | 1.58 uA, ff at 85 C | schematic | met |
| wakeup | at most 1 us | 0.37 us | 0.42 us, ss_hot | schematic | met |
| stability | at most 1 mV | 1.4e-5 mV | 4.4e-5 mV, ss_hot | schematic | met |
| stability_mismatch | at most 1 mV, 10 samples | | 1.9e-5 mV, tt sample 8 | schematic | met |
| vce_max | at most 1.5 V | 1.32 V | 1.45 V, ff_cold | schematic | met |
| function_typical | at least 35 dB (tt) | 50.6 dB | | schematic | met |
| function | at least 35 dB | 50.6 dB | 45.3 dB, ff_cold | schematic | met |
| vce_reset_from_on (own row) | at most 1.5 V | 1.32 V | 1.45 V, ff_cold | schematic | met |
| model_agreement | at most 1 dB | | | model | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built, pending |
| route_violations, slack_slow, slack_fast | 0, 0 ns, 0 ns | | | | not built, pending |

The image rejection's margin at ff_cold, the worst corner, is 15.3 dB in the
ac bench and 10.3 dB in the whole circuit's time-domain run (function row).
Rejection in the ac bench is the gain from the pad, and in the wakeup bench
it is the output ratio for equal source tones, so the two differ by the
input match's selectivity. The noise figure comes from .noise, and the
wakeup bench's power does not include the sequencer, which runs in Icarus
there.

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
XSPICE and OSDI, xschem, Icarus Verilog, Yosys with read_slang and the
`signoff` command. `signoff` is the project's sign-off tool. It judges every
figure against the locked limits of the specification, and only a run whose
last line reads SIGNOFF PASS is signed off.

```
make sim     # every bench at tt, then the table of results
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
transistor level with clk running.

That whole sign-off, `.ci/run` from a clean clone with one planted-fault
rerun, took 746 s and 876 s in two runs on 8 cores on 2026-12-23, of which
the spec check took 720 s and 842 s. This bounds the work at about 110
CPU-minutes, so a 2-core machine is expected to need about 55 minutes, above
the 30-minute aim. The wakeup bench is the longest run (about 7 minutes at
tt and 10 at ss_hot).

Rows not met yet, and parts of the specification not built yet, are listed
in `signoff/pending`, which `make test` prints.
