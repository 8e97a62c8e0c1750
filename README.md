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

The comparator, the ready detector and the sampling switches are drawn in Magic (layout/) and
every converter bench simulates their extracted netlists, capacitance only. The DAC and the
logic are simulated from their schematic and synthesised netlists, and the top level carries
estimated wire loads for the routes between blocks. In the tables, `layout` marks a figure whose
run used the extracted cells. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C); a blank cell is a corner where the row is not bound.
Rows with samples give the worst of their 30 fixed-seed mismatch samples. The noise row is an
estimate from .noise, as ngspice has no periodic noise analysis.

<!-- results table: begin -->
<!-- results table: end -->

The gain error is the attenuation of the DAC steps by the top-plate parasitic, mostly the
comparator's input pair and the wiring. The accuracy bench also prints each bit's CLKC period,
every code, and the near-mid-scale conversion's losing-output peak.

## CPU time

<!-- cpu time: begin -->
<!-- cpu time: end -->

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

| Cell | Source | Layout | Function |
|---|---|---|---|
| sample_switch | cells/sample_switch.sch | layout/sample_switch.tcl | bootstrapped NMOS switch, one a side, with a HOLD output once it is off |
| cdac | cells/cdac.sch | | one side of the split DAC, 512 units of cap_mim_m3_1 with VREFP/VREFN drivers |
| comparator | cells/comparator.sch | layout/comparator.tcl | StrongARM latch, NMOS input pair in a common-centroid array, outputs low in reset |
| ready_detector | cells/ready_detector.sch | layout/ready_detector.tcl | READY, and CLKC with its delayed rising edge |
| sar_logic | rtl/sar_logic.sv | | decisions, mode register, result register and DAC-hold mode, 120 kit cells after Yosys |
| bukrin_adc | spice/bukrin_adc.spice | | top level with estimated wire loads between blocks |

Each drawn cell has a configuration of kind analog of its own (signoff/CELL.toml) with DRC in the
kit's KLayout deck and Magic's full rules, LVS, and one row on the cell alone.

![Drawn cells](doc/layout_comparator.png) ![](doc/layout_ready_detector.png) ![](doc/layout_sample_switch.png)

## Building and checking

The project needs ngspice, xschem, Magic, Yosys (with read_slang), Icarus Verilog, Tcl, Python 3
with pytest, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command of this
machine. `signoff` runs the benches at the corners of the locked limits and judges every
figure; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem cells, draws the layouts with Magic and synthesises the logic to kit-cell SPICE in `build/` |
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
| doc/crossings.rst | the blocks' shortest benches at the crossings of the ranges |
| signoff/pending | every row and part not met or not built yet, with its reason |
