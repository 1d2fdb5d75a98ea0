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

The table gives the main figures. Transistor figures come from `signoff run
signoff/dasrefcal.toml` in the clean `.ci/run` of this release, on the
extracted core: dt_pair, r_ratio and in_pair are their netlists extracted
from the Magic layout, and the other leaves are xschem schematics with the
logic in kit cells, all in ngspice. Model figures come from the model
testbench of the same run, whose parameters are fitted to block simulations
at each corner. Ranges over mismatch samples are given where a row has them,
and a range includes the matched run.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| VREF after calibration, 10 and 100 us ramps (V) | 0.585 to 0.715 | 0.6521 | 0.6490 to 0.6492 | 0.6568 | extracted core |
| VREF at code 100000, before calibration (mV) | | 652.0 | 649.1 | 656.7 | model |
| Model against transistors (mV) | 2 or less | 0.068 | 0.012 | 0.083 | model and extracted core |
| VREF sigma before calibration (mV) | | 2.32 | 2.30 | 2.37 | model |
| VREF sigma after calibration (mV) | 3 or less | 1.53 (30 samples) | | | extracted core |
| VREF sigma after calibration (mV) | | 1.75 | 1.76 | 1.77 | model |
| Temperature coefficient, box, -20 to 85 C (ppm/C) | 80, stretch 40 | 17.7 | 35.7 | 31.1 | extracted core |
| Temperature coefficient, 8 samples (ppm/C) | 80 | 16.8 to 28.6 | | | extracted core |
| Calibration done after the ramp end (us) (rst_n released 2 us after the ramp end) | 50 | 37.5 | 37.5 | 37.5 | extracted core |
| Largest error of VREF from the done edge on, 5 samples (%) | 0.5 | 0.13 to 0.19 (30 samples) | 0.05 to 0.09 | 0.10 to 0.11 | extracted core |
| Movement of VREF over the last 5 us, 5 samples (%) | 0.05 (own) | 0.014 to 0.022 (30 samples) | 0.005 to 0.012 | 0.009 to 0.011 | extracted core |
| Start-up within 1% after the ramp end, 4 samples (us) | 20 | 10.2 to 11.3 | 17.3 to 18.0 | 0.1 to 7.1 | extracted core |
| Supply current after calibration (uA) | 40 at typical | 29.0 | 25.4 | 33.9 | extracted core |
| Phase margin, 10 samples (deg) | 45 | 102.7 to 103.3 | 106.8 to 107.6 | 98.3 to 98.7 | extracted core |
| Supply rejection at 1 kHz, 10 samples (dB) | 40 | 55.8 to 62.2 | 55.4 to 59.7 | 56.7 to 63.4 | extracted core |
| Line regulation, 1.62 to 1.98 V at DC, 10 samples (mV/V) | -5 to 5 (own) | -1.60 to -0.72 | -1.71 to -0.79 | -1.29 to -0.43 | extracted core |
| Output resistance at 1 kHz, 10 samples (kohm) | 200 (own) | 162.5 to 162.7 | 180.0 to 180.3 | 143.9 to 144.1 | extracted core |
| Input offset left after calibration, 5 samples (mV) | -0.45 to 0.45 (own) | -0.20 to 0.33 (30 samples) | -0.19 to 0.21 | -0.19 to 0.38 | extracted core |
| Latch offset with kickback, 10 samples (mV) | -10 to 10 (own) | -6.2 to 4.0 over the three corners | | | schematic latch testbench |
| Output noise, 0.1 Hz to 1 MHz (uV rms, estimate from .noise) | 100 (own) | 81.9 | 72.8 | 92.8 | extracted core |
| Logic: routing violations, setup and hold slack (ns) | 0, 0 or more | 0, 297.6, 0.113 | | | OpenROAD flow, slow and fast Liberty |

## 3. Datasheet

The datasheet, `doc/datasheet.rst`, gives the ports, the operating conditions
and every result: the reference before and after calibration, its sigma, the
temperature coefficient, start-up and calibration time, supply current,
supply rejection, loop stability, output noise, area and the limits of use.
Each figure there names the run that made it and whether it comes from the
model, the schematic or the extracted core.

## 4. Building and testing

The following tools are required: ngspice, xschem, Magic, Netgen, KLayout,
Yosys (with read_slang), Icarus Verilog, ImageMagick, rsvg-convert
(librsvg2-bin, for `make schematic-plots` only), OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with its venv module, the
SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command of the design
environment. `make` installs numpy, matplotlib and pytest from
`requirements.txt` into a virtual environment in `build/venv`, and the
Makefile, the tests and the model and tc testbenches run that interpreter, so
a distribution's externally managed python3 is never installed into. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

| Command | Action |
|---|---|
| `make` | builds `build/venv`, netlists the xschem leaves, draws the core leaves in Magic and synthesises the calibration logic |
| `make schematic-plots` | writes the schematic pictures `doc/schematic_core_mirror.png` and `doc/schematic_fc_stage.png` from xschem's SVG |
| `make plots` | writes the layout pictures `doc/layout_*.png` |
| `make flow` | takes the calibration logic through the stock OpenROAD flow (`flow/`) into `build/flow` |
| `make datasheet-plots CORES=2` | runs tc, psrr and ramp at the three corners and writes `doc/vref_temp.png`, `doc/psrr.png` and `doc/ramp_corners.png` |
| `make model-mc` | fits the model at tt and writes a Monte Carlo of 5000 parts, `doc/vref_hist.png` |
| `make model-trim CORES=2` | fits the model at the three corners and writes the 64-code trim characteristic, `doc/trim_codes.png` |
| `make crossings` | runs the shortest testbenches at the two crossings (`sweeps/crossings.toml`), outside CI |
| `make run` | runs the ramp testbench once at typical and plots VREF, cal and done to `build/run/ramp_tt.png`, titled with the corner and the netlists of that run |
| `make test` | Python tests, the Icarus testbench of the logic, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, prints `signoff/pending`, and calls `make test` |

Every leaf is an xschem schematic drawn with wires, supplies at the top and
bottom, with the reason for each size written beside its device. Regular
arrays are vector instances (for example `R2A[40:1]`, a series chain joined
by bus labels), so a sheet shows the circuit and not its copies. A sheet opens
with the kit's settings:

```
xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc xschem/core_mirror.sch
```

The DTMOST unit and resistor ratios come from `scripts/dt_char.py`, which
runs `benches/blocks/dt_char.sp` and writes `doc/dt_unit.png`.

The time of one run of each testbench, with one ngspice thread and the drawn
core extracted, is given below. It is the median time from deck to last file
of the runs inside one `signoff run signoff/dasrefcal.toml` on the eight cores
with eight runs at a time, which is close to their CPU time. The whole-circuit
runs keep `trtol=1` and place breakpoints after every clock edge, which the
kit flops and the latch decisions need (design notes 3.1 and 9).

| Testbench | Time of one run |
|---|---|
| ramp, 10 us ramp | 5.5 min |
| ramp, 100 us ramp | 11.2 min |
| startup, 10 us ramp | 3.0 min |
| startup, 100 us ramp | 5.8 min |
| tc (calibration transient and DC sweep) | 6.8 min |
| sa_latch (latch testbench) | 31 s |
| model (block fits, DC and .noise runs) | 52 s |
| loop | 8 s |
| psrr (AC, output resistance and a DC sweep of VDD) | 26 s |
| flow (OpenROAD, calibration logic) | 1.9 min |

A whole `.ci/run` of this release on a clean clone, in a new folder with the
shared lock folder beside it, an empty HOME and only the system's paths on
PATH (`time bash .ci/run`), took 95.6 minutes of wall time and 700 CPU
minutes (694.8 user, 4.9 system) on the eight cores with nothing else
running, and ended with `SIGNOFF PASS` on every configuration, the locked
limits compared. It runs 46 ramp, 18 startup and 11 tc transients, 66 loop
and psrr runs, 30 latch runs, the model at three corners and the OpenROAD
flow, besides the leaf configurations. This release differs from the one
before it, with the amplifier at twice its bias, in its documents alone. The
clean run of that release took 61.4 minutes and 455 CPU minutes (451.4 user,
3.6 system) with the same circuits, testbenches and logic, so the rise comes
from outside the tree. The machine's pace on the day is the likely cause; it
was not measured on this run. The times of one run above are the medians of that
61.4-minute run; those of this run were not tabulated. The clean run of the
release before the doubled bias took 45.0 minutes and 335 CPU minutes. The
latch rows add about 15 CPU minutes. The rest was the machine's pace on that
day: one ramp testbench at tt of each of those two releases, started side by
side with nothing else running, took 4.9 CPU minutes for the one with the
doubled bias and 5.2 for the one before it (design notes section 9). CI aims
at 30 minutes, so the time is listed in `signoff/pending`, and design notes
section 9 gives its analysis and the attempts on it.

The planted faults below are patches that `signoff run` applies to a copy of
the project. Each must fail its check while the clean copy passes.

| Patch under `tests/faults/` | Slip | Caught by |
|---|---|---|
| `swapped_amp_inputs.patch` | error amplifier inputs swapped in the top cell | row psrr |
| `unequal_r2_units.patch` | R2B drawn and netlisted with 38 units against 40 in R2A | row model |
| `dt_pair_open_sources.patch` | one DT2 source track left out of the layout script | LVS of dt_pair |
| `sar_bit_not_cleared.patch` | a trial bit of the search never cleared | row logic_bench |

## 5. Documents

- `doc/datasheet.rst`: the datasheet.
- `doc/design_review.rst`: review findings of the plan and the run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `signoff/pending`: every row and part of the specification that is not met or not built yet.
