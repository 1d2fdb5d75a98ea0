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

## 2. Ports

The top cell has the following ports.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |
| vref | output | 0.65 V, for a 2 pF load and no DC load |
| clk | input | 1 MHz, must run until done is asserted |
| rst_n | input | from the power-on reset; low restarts calibration with the preset code |
| done | output | asserted when the code is found and the loop has settled again |

## 3. Results

RESULTS_TABLE

## 4. Building and testing

The following tools are required: ngspice, xschem, Yosys (with read_slang),
Icarus Verilog, Python 3 with numpy, matplotlib and pytest, the SKY130 PDK
under `PDK_ROOT`, and `signoff`, the sign-off command of the design
environment. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

| Command | Action |
|---|---|
| `make` | netlists the xschem leaves and synthesises the calibration logic |
| `make run` | runs the ramp testbench once at typical and plots VREF, cal and done to `build/run/ramp_tt.png` |
| `make test` | Python tests, the Icarus testbench of the logic, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what is missing, prints `signoff/pending`, and calls `make test` |

The schematics of the amplifier and core leaves are typed out by
`scripts/amp_schematics.py` and `scripts/core_schematics.py`, and the
DTMOST unit and resistor ratios come from `scripts/dt_char.py`, which runs
`benches/blocks/dt_char.sp` and writes `doc/dt_unit.png`.

CPU_TABLE

## 5. Documents

- `doc/design_review.rst`: review findings of the plan and the run that covers each.
- `doc/design_notes.rst`: design failures met, with cause and fix.
- `signoff/pending`: every row and part of the specification that is not met or not built yet.
