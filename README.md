# dasrefcal

dasrefcal is a 0.65 V calibrated voltage reference for the column converters
of a CMOS image sensor, in SKY130 on one 1.62 to 1.98 V supply, for -20 to
85 C. Its core sums the PTAT current of a pair of dynamic-threshold MOSTs
(DTMOSTs, pfet_01v8 with gate, drain and n-well tied) at an 8:1 ratio with the
CTAT current that their source-gate voltage drives through a res_high_po
resistor, and mirrors the sum into an output resistor. At every power-up the
reference trims the offset of its own error amplifier by a six-step
successive-approximation search, with the amplifier opened and its inputs
shorted, before the loop is closed for good.

## 1. Block diagram

```
            VDD
   ┌─────────┼──────────────┬──────────────────────┐
   │       RS,MP1         RS,MP2               RS,MP3,MC3     core_mirror (VG, CH)
   │         │ A            │ B                    │ VREF
   │   DT1 ──┤        R1 ───┤                      R3         dt_pair, r_ratio
   │   R2A ──┘  C ─ DT2(8)  R2B                    │
   │        VSS                                   VSS
   │
   │   B ─┐  ┌──────────────┐  out   ┌────────────┐
   └──────┼──┤ error_amp    ├────────┤ cal_switch ├── VG     in_pair, fc_stage,
          A  │ + trim_dac   │        └─────┬──────┘         trim_dac
             └──────▲───────┘          out │ vth
                    │ t5..t0         ┌─────▼─────┐  q   ┌─────────┐
                    └────────────────┤ sa_latch  ├──────┤ cal_sar ├── done
                                     └───────────┘      └────▲────┘
   startup: pulls VG down until a replica DTMOST conducts ─ core_ok ┘
```

The leaves are xschem schematics under `xschem/`. The levels above them are
SPICE under `spice/` (dtmost_core, error_amp and the top cell dasrefcal). The
calibration logic `rtl/cal_sar.sv` is synthesised to sky130_fd_sc_hd cells,
and every whole-circuit testbench simulates that netlist at transistor level,
so the logic's current is part of the supply current.

## 2. Results

The figures below come from `signoff run signoff/dasrefcal.toml` of this
release, which ended in SIGNOFF OPEN (open items in `signoff/pending`), and
from `signoff sim` runs of the same configuration for the mismatch samples at
ss_cold and ff_hot. In every whole-circuit run the three drawn core leaves
(dt_pair, r_ratio and in_pair) are their netlists extracted from the Magic
layout with wiring capacitance, and the other leaves are xschem schematics
with junction areas and estimated wire loads, together with the SPICE levels
above them and the synthesised logic as kit cells, in ngspice. The source
column calls this the extracted core. The corners are tt (1.8 V, 27 C),
ss_cold (ss, high resistors and capacitors, 1.62 V, -20 C) and ff_hot (ff,
low resistors and capacitors, 1.98 V, 85 C). The ramp figures hold for supply
ramps of 10 and 100 us, and a range over samples is given where a row has
mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| VREF after calibration (V) | 0.585 to 0.715, typical 0.60 to 0.70 | 0.6459 | 0.6449 to 0.6450 | 0.6492 | extracted core |
| VREF sigma after calibration, 30 samples (mV) | 3 or less | 1.65 | | | extracted core |
| Calibration done, VREF within 0.5% (us after ramp end) | 50 or less | 37.5 | 37.5 | 37.5 | extracted core |
| Error of VREF from the done edge on, 5 samples (%) | 0.5 or less | 0.07 to 0.09 | 0.03 to 0.06 | 0.09 to 0.10 | extracted core |
| Input offset left after calibration, 5 samples (mV) | -0.7 to 0.7 | -0.61 to -0.15 | -0.56 to -0.16 | -0.67 to -0.12 | extracted core |
| Supply current after calibration (uA) | 40 or less | 23.1 | 20.6 | 27.0 | extracted core |
| Start-up within 1% (us after ramp end) | 20 or less | 0 to 2.0 | 0 to 12.9 | 0 to 8.1 | extracted core |
| Start-up within 1%, 10 us ramp, 4 samples (us) | 20 or less | 0 to 2.3 | 12.8 to 13.0 | 8.1 to 9.0 | extracted core |
| Phase margin, loop broken at VG (deg) | 45 or more | 100.3 | 105.0 | 96.0 | extracted core |
| Phase margin, 10 samples (deg) | 45 or more | 100.0 to 101.1 | 104.5 to 106.1 | 95.8 to 96.4 | extracted core |
| Loop crossing frequency (kHz) | | 51.6 | 52.9 | 49.2 | extracted core |
| Supply rejection at 1 kHz (dB) | 40 or more | 59.5 | 58.2 | 61.7 | extracted core |
| Supply rejection at 1 kHz, 10 samples (dB) | 40 or more | 54.3 to 75.4 | 52.9 to 60.6 | 56.7 to 74.6 | extracted core |
| Temperature coefficient, box, -20 to 85 C (ppm/C) | 80 or less, stretch 40 | 38.5 | 58.7 | 24.5 | extracted core |
| Temperature coefficient, 8 samples (ppm/C) | 80 or less | 24.4 to 58.6 | | | extracted core |
| Code found (no mismatch) | | 011111 | 011111 | 011111 | extracted core |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |

Before calibration, at the end of SETTLE with the code at midscale, VREF reads
0.655 to 0.693 V over the matched ramp runs, because the loop has not yet
settled from the preset. Over the 30 samples at tt the search found codes 28
to 35. The uncalibrated input offset sigma of the amplifier is 0.66 mV
(20 mismatch seeds of benches/blocks/amp_mc.sp, tt, schematic). One trim
step is 0.56 mV at the input at 27 C (benches/blocks/amp_trim.sp, tt,
schematic), about 2.8 mV at VREF with the loop's offset gain of about 5. The
search leaves the offset within one step below zero, so the residual offset
reads -0.1 to -0.7 mV. The specification rows of the model and of the
OpenROAD flow of the logic have no figure yet.

![Power-up and calibration at tt, 10 us ramp (schematic, signoff run)](doc/ramp_tt.png)

The DTMOST unit (pfet_01v8, W/L 128/2 um in 8 fingers, 16 nA/um) was chosen
from a characterization of five geometries at 16 temperatures
(`scripts/dt_char.py`, schematic units with the junctions of the layout).

![DTMOST unit characterization (schematic)](doc/dt_unit.png)

## 3. Ports

The top cell has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| vref | output | 0.65 V, for a 2 pF load and no DC load |
| clk | input | 1 MHz, must run until done is asserted |
| rst_n | input | from the power-on reset; low restarts calibration with the preset code |
| done | output | asserted when the code is found and the loop has settled again |

## 4. Building and testing

The following tools are required: ngspice, xschem, Magic, Netgen, KLayout,
Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, matplotlib and pytest, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the sign-off command of the design
environment. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | Action |
|---|---|
| `make` | netlists the xschem leaves, draws the core leaves in Magic and synthesises the calibration logic |
| `make plots` | writes the layout pictures `doc/layout_*.png` |
| `make crossings` | runs the shortest testbenches at the two crossings (`sweeps/crossings.toml`), outside CI |
| `make run` | runs the ramp testbench once at typical and plots VREF, cal and done to `build/run/ramp_tt.png` |
| `make test` | Python tests, the Icarus testbench of the logic, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, prints `signoff/pending`, and calls `make test` |

The schematics of the amplifier and core leaves are typed out by
`scripts/amp_schematics.py` and `scripts/core_schematics.py`, and the
DTMOST unit and resistor ratios come from `scripts/dt_char.py`, which runs
`benches/blocks/dt_char.sp` and writes `doc/dt_unit.png`.

The time of one run of each testbench, with one ngspice thread and the drawn
core extracted, is given below. It is the median wall time of the runs inside
one `signoff run signoff/dasrefcal.toml` with six runs sharing the eight cores,
which is close to their CPU time. A run alone on the machine takes about half
as long. The whole-circuit runs keep `trtol=1` and place breakpoints after
every clock edge, which the kit flops of the logic need (design notes 3.1).

| Testbench | Time of one run |
|---|---|
| ramp, 10 us ramp | 4.6 min |
| ramp, 100 us ramp | 9.1 min |
| startup, 10 us ramp | 2.7 min |
| startup, 100 us ramp | 4.8 min |
| tc (calibration transient and DC sweep) | 5.5 min |
| loop | 4 s |
| psrr | 4 s |

A whole `.ci/run` on a clean clone with an empty HOME (`time .ci/run`) took
45.3 minutes of wall time and 298 minutes of CPU time (295.9 user, 2.4
system) on the eight cores, while another job held two of them. It runs 46
ramp, 18 startup and 11 tc transients and 66 loop and psrr runs, besides the
leaf configurations. The 30 samples of row sigma are about 140 CPU minutes of
that. CI aims at 30 minutes, so the time is listed in `signoff/pending`.

## 5. Documents

- `doc/design_review.rst`: review findings of the plan and the run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `signoff/pending`: every row and part of the specification that is not met or not built yet.
