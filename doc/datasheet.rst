.. ==========================================================================
.. datasheet.rst  --  dasrefcal calibrated voltage reference
.. ==========================================================================

======================================================
dasrefcal: 0.65 V calibrated DTMOST voltage reference
======================================================

1. Design
=========

dasrefcal is a 0.65 V voltage reference for the column converters of a CMOS
image sensor, in SKY130 on one 1.62 to 1.98 V supply, for -20 to 85 C. A pair
of dynamic-threshold MOSTs (DTMOSTs, pfet_01v8 with gate, drain and n-well on
VSS) at 8:1 sets a PTAT current through R1, and a resistor R2 across each
DTMOST adds a current set by its CTAT source-gate voltage. A PMOS mirror
copies the sum into R3, where it becomes the output. With equal branch
currents and A equal to B,

    VREF = R3 (n VT ln 8 / R1 + VSG1 / R2)

R2/R1 cancels the temperature slope to first order and R3 scales the sum to
0.65 V. In this design B carries 5% more current than A, and the excess,
which flows in DT2, adds PTAT slope in a finer step than one resistor unit.
The output branch carries 3.4% more than B. A folded-cascode error amplifier holds the two branch voltages A and B equal by
driving the mirror gates VG. Its input offset reaches VREF multiplied by about
6, so at every power-up a six-step successive-approximation search trims it
with a 6-bit current-steering DAC at the folding nodes. During the search the
amplifier inputs are both on A, its output is parted from VG, which is held
on a capacitor, and a StrongARM latch reads the sign of the amplifier output
against a replica of VG. The search keeps the last code that the latch reads
high, and the loop is then closed for good.

.. code-block:: text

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

The table lists the blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - dt_pair
     - DT1 (one unit) and DT2 (eight units) in a 5 x 5 common-centroid array
       with 16 dummies, each unit W/L 128/2 um in its own n-well (drawn)
   * - r_ratio
     - R1 (4 units), R2A and R2B (40 units each) and R3 (18 units) of
       res_high_po, interleaved with end dummies (drawn)
   * - core_mirror
     - MP1 to MP3 and the bias copies (pfet_01v8_lvt with res_high_po
       degeneration), output cascode, hold capacitor on VG. MP1 carries 1/1.05
       and MP3 1.034 of the current of MP2.
   * - in_pair
     - NMOS input pair, W/L 100/5 um per side, cross-coupled quad with
       dummies (drawn)
   * - fc_stage
     - tail source, PMOS folding sources and cascodes, wide-swing NMOS
       cascode mirror
   * - trim_dac
     - 6-bit binary current steering between the folding nodes
   * - startup
     - pulls VG down until a replica DTMOST conducts, then releases
   * - sa_latch
     - StrongARM comparator with an SR latch
   * - cal_switch
     - input select, output hold, output reset to the VG replica VTH
   * - cal_sar
     - SystemVerilog search and code register, sky130_fd_sc_hd cells

Every leaf is an xschem schematic under ``xschem/``. The two sheets below
are pictured from the SVG that xschem writes (``make schematic-plots``).

.. figure:: schematic_core_mirror.png

   core_mirror: the degenerated copies MP1, MP2 and MP3 on VG with
   the output cascode MC3 and its bias stack, RZ and CH from VG to VDD, and
   the four bias copies below.

.. figure:: schematic_fc_stage.png

   fc_stage: the bias from ib on the left, the folding sources
   MPF1 and MPF2 over their cascodes, and the wide-swing NMOS mirror at the
   bottom.

The DTMOST unit was chosen from a characterization of five geometries at 16
temperatures (``scripts/dt_char.py``, schematic units with the junctions of
the layout).

.. figure:: dt_unit.png

   DTMOST unit characterization (schematic).

2. Ports
========

The top cell has the following ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for analog and logic
   * - vref
     - output
     - 0.65 V from R3, output resistance about 163 kohm at tt (section
       4.5); drives the gates of a reference buffer, 2 pF, no DC load
   * - clk
     - input
     - 1 MHz, CMOS levels, must run until done is asserted
   * - rst_n
     - input
     - from the power-on reset; low restarts calibration with the preset code
   * - done
     - output
     - asserted when the code is found and the loop has settled again

3. Operating conditions
=======================

The IP is specified over the conditions below. The results of section 4 are
given at the three corners below, which combine the extremes of each.

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 1 MHz during calibration
   * - Load on vref
     - 2 pF, no DC load
   * - Supply ramp at power-up
     - 10 to 100 us

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - Supply (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.80
     - 27
   * - ss_cold
     - ss
     - high
     - 1.62
     - -20
   * - ff_hot
     - ff
     - low
     - 1.98
     - 85

4. Results
==========

4.1 Sources of the figures
--------------------------

Every figure of this section says where it comes from. Transistor figures
come from ``signoff run signoff/dasrefcal.toml`` of this release, in which
the three drawn core leaves (dt_pair, r_ratio and in_pair) are their
netlists extracted from the Magic layout with wiring capacitance, and the
other leaves are xschem schematics with junction areas, together with the
SPICE levels above them and the synthesised logic in kit cells, all in
ngspice. This is called the extracted core below. Model figures come from
the Python model under ``model/``, whose parameters the model testbench of
the same run fits to block simulations at each corner on the same netlists.
The run ended with every row of the specification met.

4.2 Reference value and calibration
-----------------------------------

The table gives the reference at code 100000 (the value before the
search) and after calibration, with the model beside the transistors at DC
and the calibrated value of the whole-circuit power-up run. Row model of the
specification holds the model within 2 mV of the transistors at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - VREF at code 100000 (mV)
     - 652.17 / 652.23
     - 649.27 / 649.28
     - 656.94 / 657.03
     - model / extracted core, DC
   * - VREF at the code found, 011111 (mV)
     - 648.77 / 648.83
     - 646.47 / 646.48
     - 652.78 / 652.86
     - model / extracted core, DC
   * - VREF after calibration, 10 and 100 us ramps (mV)
     - 648.89
     - 646.54 to 646.68
     - 652.90 to 652.91
     - extracted core, power-up run
   * - Model against transistors, worst of both codes (mV)
     - 0.069
     - 0.012
     - 0.084
     - row model, limit 2
   * - Trim step at the input (mV)
     - 0.647
     - 0.527
     - 0.800
     - model
   * - Gain from input offset to VREF
     - 6.04
     - 6.19
     - 5.95
     - model
   * - Input offset sigma, uncalibrated (mV)
     - 0.59
     - 0.56
     - 0.62
     - model
   * - VREF sigma before calibration (mV)
     - 3.83
     - 3.79
     - 3.88
     - model
   * - VREF sigma after calibration (mV)
     - 1.75
     - 1.76
     - 1.77
     - model
   * - VREF sigma after calibration, 30 samples (mV)
     - 1.51
     -
     -
     - extracted core, row sigma, limit 3

Over the 30 mismatch samples at tt the search found codes 29 to 33 and VREF
read 644.4 to 651.7 mV after calibration. The model puts the sigma after
calibration at 1.75 mV, against 1.51 mV over those 30 samples. A sample of
30 has a sigma uncertain by about 13%, and the model leaves out the trim DAC
mismatch and the kit's geometry factors on threshold mismatch. Before
calibration the amplifier offset dominates (3.6 mV of the 3.8 mV at tt).
After it the residue of the search (1.1 mV at VREF at tt), DT1 (0.95 mV) and
the ratio of the output mirror (0.59 mV) are the largest terms. The search leaves B - A between -0.57 and -0.08 mV over 5
samples at each corner (row offset_residual, limit 0.7 mV).

The model runs 5000 parts at tt with ``make model-mc`` (outside CI, seed 1):
VREF at code 100000 has a sigma of 3.81 mV and after calibration 1.71 mV, with
a mean of 648.46 mV and codes 27 to 35.

.. figure:: vref_hist.png

   VREF before and after calibration, 5000 parts at tt (model, ``make
   model-mc``).

The trim characteristic over all 64 codes comes from the model at the three
corners (``make model-trim``, outside CI). Referred to the input it spans
-20.3 to +20.5 mV at tt, -16.6 to +16.6 mV at ss_cold and -25.0 to
+25.4 mV at ff_hot, and at codes 0 and 63 the model is within 1.2 mV of the
transistors at VREF.

.. figure:: trim_codes.png

   Trim characteristic, 64 codes at three corners (model, ``make
   model-trim``).

4.3 Temperature coefficient
---------------------------

The temperature coefficient is taken by the box method from -20 to 85 C,
with the code found by a power-up run at 27 C held by kit tie cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Temperature coefficient (ppm/C)
     - 18.8
     - 36.3
     - 26.5
     - extracted core, rows tc (80) and tc_stretch (40)
   * - Temperature coefficient (ppm/C)
     - 18.2
     - 36.0
     - 27.1
     - model
   * - Temperature coefficient, 8 samples (ppm/C)
     - 16.4 to 28.3
     -
     -
     - extracted core, row tc_mismatch (80)
   * - Temperature coefficient over mismatch, mean and sigma (ppm/C)
     - 19.6, 2.8
     - 37.4, 3.2
     - 26.9, 2.2
     - model

The 8 samples on transistors at tt have a mean of 21.4 ppm/C and a sigma of
4.1 ppm/C, against 19.6 and 2.8 ppm/C from the model. Eight samples leave the
sigma uncertain by about a quarter. The model also lets the offset of the
folding sources and the NMOS mirror scale with the trim step over
temperature, while the design notes find that it only partly does, and it
leaves out the mismatch of the trim DAC. The model's 5000 parts at tt
(``make model-mc``) spread from 16.1 to 32.5 ppm/C with a sigma of
2.7 ppm/C, and none exceeds 40 ppm/C.

.. figure:: vref_temp.png

   VREF against temperature at the three corners, code found at 27 C held
   (extracted core, ``make datasheet-plots``).

4.4 Start-up, calibration time and supply current
-------------------------------------------------

Start-up is counted from the end of the supply ramp until VREF stays within
1% of its final value, with rst_n held low. Calibration is done when done
rises and VREF stays within 0.5% of its final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Start-up, 10 and 100 us ramps (us)
     - 0
     - 0 to 12.5
     - 0 to 8.6
     - 20
   * - Start-up, 10 us ramp, 4 samples (us)
     - 0 to 2.8
     - 12.2 to 13.5
     - 7.8 to 8.9
     - 20
   * - Calibration done after the ramp end (us)
     - 37.5
     - 37.5
     - 37.5
     - 50
   * - Largest error of VREF from the done edge on, 5 samples (%)
     - 0.13 to 0.16
     - 0.09 to 0.11
     - 0.13 to 0.16
     - 0.5
   * - Supply current after calibration, logic included (uA)
     - 22.4
     - 19.9
     - 26.2
     - 40 at typical

All figures come from the extracted core. The calibration takes 36 clock
edges after rst_n rises, 20 for the search and 16 for the loop to settle
before done. During the supply ramp VREF overshoots to about 1.15 V before
the start-up circuit and the loop take hold, and it then sits at 0.7 to 0.8 V on
the preset code until the search begins.

.. figure:: ramp_corners.png

   Power-up and calibration at the three corners after a 10 us supply ramp
   (extracted core, ``make datasheet-plots``).

4.5 Supply rejection, output resistance and loop stability
----------------------------------------------------------

The loop is broken at VG with the hold capacitor and the 2 pF load kept,
code 100000 held by kit tie cells. Supply rejection is taken from VDD to VREF,
with the loop closed and the same code held.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Phase margin (deg)
     - 99.3
     - 103.4
     - 95.4
     - 45
   * - Phase margin, 10 samples (deg)
     - 99.1 to 99.8
     - 103.1 to 104.2
     - 95.3 to 95.7
     - 45
   * - Loop gain at DC (dB)
     - 69.9
     - 70.4
     - 66.3
     -
   * - Unity-gain frequency (kHz)
     - 47.7
     - 48.3
     - 46.1
     -
   * - Supply rejection at 1 kHz (dB)
     - 60.1
     - 58.6
     - 62.6
     - 40
   * - Supply rejection at 1 kHz, 10 samples (dB)
     - 56.4 to 71.1
     - 55.0 to 61.9
     - 58.9 to 73.9
     - 40
   * - Line regulation, 1.62 to 1.98 V at DC (mV/V)
     - -0.97
     - -1.14
     - -0.63
     - -5 to 5
   * - Line regulation, 10 samples (mV/V)
     - -1.50 to -0.23
     - -1.78 to -0.27
     - -1.08 to -0.002
     - -5 to 5
   * - Output resistance at 1 kHz (kohm)
     - 162.6
     - 180.2
     - 144.0
     - 200
   * - Output resistance at 1 kHz, 10 samples (kohm)
     - 162.5 to 162.8
     - 180.1 to 180.4
     - 143.9 to 144.2
     - 200

All figures come from the extracted core. Above the loop's unity-gain
frequency the rejection falls, and it reaches its lowest, about 24 dB, near
0.8 MHz.

VREF is the output branch current times R3, outside the loop, so the output
resistance is that of R3 and the trim of the absolute value, not of an
amplifier. The psrr testbench takes it at 1 kHz from an AC current into vref,
and the line regulation from a DC sweep of VDD from 1.62 to 1.98 V, both
with the code held. The limits of both rows are the design's own: 200 kohm
for the output resistance, and 5 mV/V, which moves VREF by 1.8 mV over the
supply range, about one sigma after calibration.

At the crossings, with the resistors at their own extremes, the output
resistance reaches 192.0 to 192.3 kohm at ff, 85 C, 1.62 V with high
resistors and 135.0 to 135.2 kohm at ss, -20 C, 1.98 V with low ones, and the
line regulation stays within -1.58 to 0.05 mV/V (10 samples each, extracted
core, ``signoff sim sweeps/crossings.toml psrr --corner ss_cold_hv,ff_hot_lv
--samples 10``). Another draw of 10 samples at the three corners
(``--seed 2``) gave 143.9 to 180.3 kohm and -1.72 to 0.17 mV/V.

vref must therefore drive a buffer, or the gates of the reference buffers of
the column converters, and no DC current. A DC load of 1 nA moves VREF by
about 0.16 mV at tt and one of 1 uA by about 160 mV. Every row is signed off
with 2 pF on vref. A larger capacitance leaves the loop as it is, because
vref lies outside it, but slows the settling of VREF after the search with a
time constant of R3 times the load (0.33 us with 2 pF at tt), and done rises
about 31 us after the preset is released, so the load must keep that time
constant well under 9 us. A switched-capacitor load on vref recovers with
the same time constant.

.. figure:: psrr.png

   Supply rejection against frequency at the three corners (extracted core,
   ``make datasheet-plots``).

4.6 Output noise
----------------

The integrated output noise is an estimate. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure comes from a
.noise run of the closed loop at DC with code 100000 held by kit tie cells,
taken from VREF over 0.1 Hz to 1 MHz. The run is part of the model testbench
(``signoff run signoff/dasrefcal.toml``, bench model), on the schematic with
dt_pair, r_ratio and in_pair extracted. The switching of the calibration is
over by the time the output is used, and the clocked latch is idle then.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Output noise, 0.1 Hz to 1 MHz (uV rms, estimate)
     - 173
     - 160
     - 186

Flicker noise of the input pair and mirror dominates. A filter after the
output narrows the band and the noise with it.

4.7 Calibration logic
---------------------

The calibration logic is rtl/cal_sar.sv. Its self-checking Icarus testbench
runs it around a behavioural model of the amplifier, DAC and latch. It checks
the code found, the edges of cal, rz and done and the number of strobes, and
a reset test fails on any unknown output. The same RTL goes through the stock
OpenROAD flow for sky130hd by ``flow/cal_sar_flow.sh`` (bench flow of
``signoff run signoff/dasrefcal.toml``), timed at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate and the 1 MHz
clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Logic testbench failures
     - 0
     - 0
   * - Outputs unknown after reset
     - 0
     - 0
   * - Routing violations
     - 0
     - 0
   * - Worst setup slack, slow and fast (ns)
     - 297.6
     - 0 or more
   * - Worst hold slack, slow and fast (ns)
     - 0.113
     - 0 or more

In the whole-circuit testbenches the logic is its Yosys netlist in
sky130_fd_sc_hd cells at transistor level, so its supply current and drive are
part of every figure of this section.

4.8 Area
--------

The table gives the area of each drawn block. The drawn leaves are measured
on their Magic layout (``signoff run signoff/dt_pair.toml``,
``signoff/r_ratio.toml`` and ``signoff/in_pair.toml``), and the logic on the
routed block of the OpenROAD flow. The other analog leaves are not drawn yet,
so the area of the whole IP is not given.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
   * - dt_pair
     - 15921
   * - r_ratio
     - 24025
   * - in_pair
     - 3471
   * - cal_sar, routed die
     - 3638 (60.32 x 60.32 um)

.. figure:: layout_dt_pair.png

   dt_pair, drawn in Magic.

.. figure:: layout_r_ratio.png

   r_ratio, drawn in Magic.

.. figure:: layout_in_pair.png

   in_pair, drawn in Magic.

5. Limits of use
================

- The clock must run from the release of rst_n until done is asserted. If it
  stops during the search, the amplifier stays open, VG is held only by its
  capacitor and VREF drifts as that charge leaks, and done stays low.
- The offset is trimmed once, at power-up, at the temperature of that moment.
  Its drift with temperature afterwards is part of the temperature
  coefficient of section 4.3 and is not trimmed again.
- The absolute value of VREF is not trimmed. The spread of section 4.2 comes
  from the DTMOST pair, the mirror and the resistor ratios, which the
  calibration does not see.
- VREF is valid only while done is high. rst_n low loads the preset code
  111000, which holds VREF about 0.1 V high (25 steps of about 4 mV at tt),
  and the search moves it until done rises.
- Supply rejection is given at 1 kHz. It falls below 40 dB above about
  200 kHz (section 4.5).
- VREF overshoots to about 1.15 V during the supply ramp (section 4.4).
- vref takes no DC load and must be followed by a buffer. Its output
  resistance is about R3, 144 to 180 kohm over the corners and up to
  192 kohm at ff, 85 C, 1.62 V with high resistors (section 4.5).
  The testbenches load it with 2 pF.
- Output noise is an estimate from .noise (section 4.6).
