# Bukrin

Bukrin is a 10-bit, 4.0 MS/s asynchronous SAR ADC in SKY130 (sky130A). It is the shared
converter behind the channel multiplexer of a head-mounted neural recording chip, where it
converts 128 channels at 30 kS/s each. Bootstrapped switches sample a differential input of
±1.0 V around 0.9 V onto the top plates of a binary-weighted MIM DAC, a StrongARM latch
decides, and a ready detector starts each next bit, so the converter times its own ten
decisions and needs no bit clock. A DAC-hold test mode lets a production tester measure the
DAC through the comparator, one comparison for each start pulse.

```
                VREFP VREFN                         DP[8:0] DN[8:0]
                   |   |                           +----------------+
 VINP --[sample_switch]--+-- TOPP --[cdac P]<------+                |
             HOLD_P      |                                          |
                    [comparator]-- OUTP, OUTN --[ready_detector]-- READY, SETTLED
                         |   ^ CLKC                  ^ RUN, FIRE        |
 VINN --[sample_switch]--+-- TOPN --[cdac N]<------+ |                  |
             HOLD_N                                | |                  v
 START -------+------------------------------------[sar_logic]<-- RST_N TEST_EN TEST_CODE[9:0]
                                                        --> CODE[9:0] DONE TEST_OUT
```

START high (60 ns) is the track phase and its falling edge samples. Once both switches report
HOLD, RUN rises and CLKC follows a delay TD later. Each decision raises OUTP or OUTN, which
stores the bit in the logic and switches the next DAC half at once. READY pulls CLKC low at
once, and CLKC rises again TD after READY falls, when the DAC has settled. CODE and DONE load
one TD after the tenth decision and hold until the next conversion ends.

![One conversion at tt](doc/conversion_tt.png)

The figure is the third conversion of the accuracy bench at tt (+0.9 V, code 980), from the
schematic, drawn by `scripts/plot_conversion.py` from that run's waveform table.

## Results

Every figure below comes from the schematic netlists with estimated wire loads, since no layout
is drawn yet. They were made by `.ci/run` on a clean clone, in which `signoff run signoff/bukrin.toml`
ended `SIGNOFF OPEN` because every failing item is on the pending list. An earlier `make check`
gave the same figures.
The bench is named with each figure.
Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot
(1.98 V, 85 C).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Spread of 32 alternating conversions (LSB) | ≤ 1 | 0 | 0 | 0 | 0 | accuracy |
| Gain error (%) | ≤ 3 | 1.67 | 1.45 | 1.45 | 2.11 | accuracy |
| Conversions completed of 32 | ≥ 32 | 32 | 32 | 32 | 32 | accuracy |
| Settling error, 1.96 V step, end of track (mV) | ≤ 0.98 | 0.003 | 0.007 | 0.006 | 0.008 | settling |
| Last decision after the sample edge (ns) | ≤ 170 at ss | 64.3 | 92.9 | 93.9 | 50.5 | accuracy |
| Comparator offset, worst of 30 samples (mV) | ≤ 12 at tt | 4.92 | | | | offset |
| DAC-hold against normal transitions (LSB) | ≤ 1 at tt | 0 | | | | dac_hold |
| Power, VDD and reference (uW) | ≤ 160 at tt | 71.0 | 61.4 | 63.2 | 97.7 | accuracy |
| Transfer, deviation from the end-point line (LSB) | ≤ 2 at tt | 0.43 | | | | transfer |
| Comparator noise, estimate from .noise (mV rms) | ≤ 0.5, stretch | 0.29 | 0.32 | 0.31 | 0.35 | noise |
| Model SNDR, model agreement, logic bench, flow | | not built | | | | pending |

Offset and last_bit are bound by the specification on the extracted comparator and core, which
are not drawn yet, so these figures are schematic figures only. Power at the corners other
than tt is printed by the same bench and bound at tt alone.

Rows of our own, from the plan's budgets and the design review:

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| CODE differs from the ten decisions | 0 | 0 | every corner | accuracy |
| Near-mid-scale conversion raises DONE | ≥ 1 | 1 | every corner | accuracy |
| Top plates settled before CLKC rises (ns) | ≥ 0.5 | 1.28 | ff_hot | accuracy |
| CODE[0] after converting +1.5 LSB (code 513) | ≥ 1 | 1 | ss_cold, ff_hot | odd_code |
| Bit-8 half to 2 mV on its bottom plate (ns) | ≤ 3 | 2.35 | ss_cold | dac_step |
| Switch on-resistance, 0.4 V to 1.4 V (ohm) | ≤ 200 | 154 | ss_hot | switch |
| Largest gate-source or gate-drain of the switch (V) | ≤ 1.98 | 1.76 | ff_hot | switch |
| Hold droop over 190 ns (LSB) | ≤ 0.1 | 0.0005 | ff_hot | switch |
| Comparator decision at 1 mV (ns) | ≤ 4 | 3.07 | ss_hot | comparator_timing |
| TD, READY falling to CLKC rising (ns) | 3.5 to 6.6 at ss_cold, ≥ 2 at ff_hot | 5.11 / 2.53 | ss_cold / ff_hot | comparator_timing |
| Gate-level logic, conversions in error | 0 | 0 | tt, ss_cold, ff_hot | logic_gates |

The accuracy bench also prints each bit's CLKC period (the ninth is 6.7 ns at tt and 9.5 ns at
ss_cold) and every code. The gain error is the attenuation of the DAC steps by the top-plate
parasitic, mostly the comparator's input pair and the wiring.

## CPU time

A whole `.ci/run` on a clean clone took 32 minutes on 8 cores (220 CPU minutes), against the
30 minutes we aim at. The command benches measure the CPU time of their own ngspice processes;
for the plain decks the table gives the elapsed time in the same run, where eight jobs shared
the cores.

| Bench | tt | ss_cold | Measure |
|---|---|---|---|
| accuracy, two halves of the sequence | 28.4 min | 29.2 min | CPU, `cpu_sequence_s` |
| accuracy, mid-scale search and conversion | 6.1 min | 5.5 min | CPU, `cpu_search_s` |
| dac_hold, 58 short runs in four parallel searches | 28.4 min | | CPU, `cpu_s` |
| transfer | 17.7 min | | elapsed |
| settling | 2.9 min | 2.8 min | elapsed |
| offset, one mismatch sample | 0.9 to 2.0 min | | elapsed |
| logic_gates | 4.2 min | 4.2 min | elapsed |
| odd_code | | 2.0 min | elapsed |
| comparator_timing, noise, switch, dac_step | under 1.5 min each | | elapsed |

The longest single ngspice run is a half of the accuracy sequence, about 15 CPU minutes, and
transfer is the longest plain deck.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V, 0 to 85 C |
| VREFP, VREFN | reference | VREFP 1.000 V above VREFN, VREFN at 0 V, both from outside |
| VINP, VINN | analog input | ±1.0 V differential around 0.9 V |
| START | input | 4.0 MHz, high for 60 ns to track; the falling edge samples |
| RST_N | input | asynchronous reset, active low |
| TEST_EN | input | DAC-hold test mode, taken at START falling |
| TEST_CODE[9:0] | input | in test mode, the code whose lower transition the comparator is held against, taken at START falling |
| CODE[9:0] | output | offset binary, 512 at 0 V, held until the next conversion ends |
| DONE | output | rises when CODE is loaded, falls when START rises |
| TEST_OUT | output | in test mode, 1 when the held input lies above the transition of TEST_CODE |

TEST_EN and TEST_CODE are registered at the sample edge, so they may change at any other time
without disturbing the conversion under way. After RST_N is released the converter waits for a
START falling edge before it converts. In test mode each START pulse samples the input as usual. When both switches are off the DAC
is loaded as it would stand at the comparison that decides TEST_CODE against the code below
it, the comparator fires once a settling delay later, and that decision goes to TEST_OUT.

## Blocks

| Cell | Source | Function |
|---|---|---|
| sample_switch | cells/sample_switch.sch | bootstrapped NMOS switch, one a side, with a HOLD output once it is off |
| cdac | cells/cdac.sch | one side of the split DAC, 512 units of cap_mim_m3_1 with VREFP/VREFN drivers |
| comparator | cells/comparator.sch | StrongARM latch, NMOS input pair, outputs low in reset |
| ready_detector | cells/ready_detector.sch | READY, and CLKC with its delayed rising edge |
| sar_logic | rtl/sar_logic.sv | decisions, result register and DAC-hold mode, 110 kit cells after Yosys |
| bukrin_adc | spice/bukrin_adc.spice | top level with estimated wire loads |

## Building and checking

The project needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Tcl, Python 3
with pytest, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of this
machine. `signoff` runs the benches at the corners of the locked limits and judges every
figure; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells and synthesises the logic to kit-cell SPICE in `build/` |
| `make sim` | converts eight levels from -1.1 V to +1.1 V at tt and prints each code beside its ideal code (about two minutes on 8 cores) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make check` | the project's test command: unit tests, the Icarus logic bench, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the check needs and runs `make check`.

## Power-up

The bootstrap capacitors charge only while START is low. After power-up, START must be low for
at least 20 ns before the first track phase, or the first conversion samples with the switches
barely on.

## Documents

| Document | Content |
|---|---|
| doc/design_review.rst | the faults found in the plan, their fixes and the runs that cover them |
| doc/failures.rst | design failures met while building, with cause and fix |
| signoff/pending | every row and part not met or not built yet, with its reason |
