.. ==========================================================================
.. design_review.rst  --  review findings of the reference plan
.. ==========================================================================

=========================
dasrefcal design review
=========================

1. Findings
===========

The plan of the reference was broken by working concrete cases through it:
headroom, range, stability and start-up at the worst corner with real loads,
the sequences of the calibration logic, and the CPU time of the longest run.
Every finding that could be shown with a failing case is listed below with its
fix and the testbench or run that covers it. No limit of the specification was
eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A DTMOST needs 0.6 to 0.8 V of VSG in this kit, so a voltage-summing
       core has its zero-TC point between 0.9 and 1.3 V and cannot give 0.65 V.
     - high
     - Current-summing core: R2 across each DTMOST, a third mirror branch into
       R3, VREF = R3 (n VT ln 8 / R1 + VSG / R2).
     - DTMOST characterization testbench, rows vref_typ, vref_pvt, tc
   * - R2
     - The trim step scales with n VT while the input-pair threshold mismatch
       does not, so a part trimmed at 27 C drifts with temperature.
     - high
     - Trim current and pair bias from one mirror copy, input pair large
       enough that its threshold mismatch is a small part of the offset.
     - Open: the record of tc over trimmed mismatch seeds is listed in the
       open items (model not built yet)
   * - R3
     - A pfet_01v8 mirror diode sits at 0.29 V at ss, 1.62 V, -20 C, which
       cuts off the folded-cascode output and an NMOS latch.
     - high
     - pfet_01v8_lvt mirror and bias copies with degeneration, wide-swing
       cascode output, nfet_01v8_lvt latch inputs.
     - Row vref_pvt at ss_cold (ramp testbench)
   * - R4
     - A 0.5% mirror error moved VREF by 1.66 mV, not 0.73 mV.
     - medium
     - Mirror matched to 0.1 to 0.15% by area and degeneration.
     - Row sigma
   * - R5
     - A loop broken at IN+ still closes through IN- and reads a flat ratio.
     - medium
     - Loop broken at VG by Tian injection with CH, bias copies and the 2 pF
       load in place.
     - Row phase_margin (loop testbench)
   * - R6
     - At ss_cold a 10 us ramp leaves VG at VDD on CH, and a fixed count opened
       the loop before the core was up.
     - medium
     - core_ok from the start-up, SETTLE counted from the synchronised flag,
       start-up held off while cal is high.
     - Rows startup and cal_time at every corner with both ramps, and the
       logic testbench case with core_ok late
   * - R7
     - Current sourced into VG keeps the mirror off.
     - low
     - The start-up sinks current from VG.
     - Row startup
   * - R8
     - A clock that stops during a step leaves cal high and VG drooping on CH.
     - low
     - None in this release. The clock must run until done, and done stays low
       so that the chip can see it.
     - Logic testbench (bench logic, Icarus): rst_n asserted while rz and
       while strobe is high drops cal and restores the preset
   * - R9
     - The DTMOST current depends on the drawn source junction.
     - high
     - Even finger count, drains at the ends, and junction areas of the
       layout in the characterization.
     - DTMOST characterization; open: extracted dt_pair and row tc on the
       extracted core
   * - R10
     - 100 us ramps and 30 seeds at three corners overrun the CI time.
     - medium
     - Sigma at typical only, short runs after the ramp, CPU time recorded.
     - CPU time table of the README
   * - R11
     - The 8:1 DTMOST difference is not PTAT, so a linear sum keeps a bowl of
       about 140 ppm/C for L = 10 um.
     - high
     - Unit geometry and density chosen from a sweep at 16 temperatures.
     - DTMOST characterization plot, row tc
   * - R12
     - With the DTMOSTs off A equals B, and a node level cannot tell R2 current
       from DTMOST current over the corners.
     - high
     - Preset code of about +12 mV in reset, SYNC and early SETTLE, and
       core_ok from DTMOST conduction.
     - Row startup; forced-offset start-up runs in the design notes
   * - R13
     - The sigma budget understated the mirror and G.
     - medium
     - Mirror at 0.1%, R2A to R2B term added, budget 2.2 mV.
     - Row sigma
   * - R14
     - A start-up near its budget pushed done past 46 us.
     - medium
     - Settling counted from core_ok, two-cycle steps, start-up target 5 us.
     - Rows startup and cal_time
   * - R15
     - The mirror gate area loads VG with tens of pF.
     - low
     - Wide degenerated devices, start-up sized with the final VG
       capacitance.
     - Row startup

2. Second reading
=================

A second reading of the plan against the specification found four more
cases. The table gives each case, its state in this release and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - Corner runs have matched devices, so a wrong search decision at
       ss_cold (10 steps, about 21 mV at VREF) passes every row.
     - Ramp runs with mismatch at every corner, the residual offset printed
       by the ramp testbench.
     - Rows offset_residual and done_settled (8 mismatch samples at tt,
       ss_cold and ff_hot), sigma; forced-offset ramp runs in the design
       notes, section 5
   * - C2
     - The reset code was defined both as the preset and as midscale.
     - rst_n always loads the preset 111000, and the startup testbench
       reports a run that settles outside 0.45 to 0.9 V as never up.
     - Icarus testbench (reset in a step returns the preset), rows startup
       and startup_mismatch (5 mismatch samples at every corner, both ramps)
   * - C3
     - core_ok taken from B - A disappears when the loop regulates.
     - core_ok from the channel current of a replica DTMOST on node A,
       compared with a fraction of a copy of the branch current.
     - Rows startup, startup_mismatch and cal_time at every corner
   * - C4
     - A trimmed threshold mismatch of the input pair drifts by 0.35 times
       its value over the range, up to 51 ppm/C at three sigma.
     - Input pair at W/L 100/5 um per device, 0.12 mV sigma extracted.
     - Row pair_offset of the drawn input pair; tc over mismatch, see V3

3. Review of the landed design
==============================

The landed netlists and testbenches were read, a clean clone was run with an
empty HOME, and the testbenches were run with mismatch at the three corners
and at two crossings. The table gives each finding, its fix and the row or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The minimum-size input-select switch sits near threshold at ss,
       -20 C, 1.62 V, and its pole with the input-pair gate moved between 15
       and 150 kHz with mismatch: phase margin -21 to 105 degrees and supply
       rejection down to 38.9 dB over 10 samples at ss_cold.
     - high
     - In-loop switches of low-VT devices, 4 um wide (design notes 3.6).
     - Rows pm_mismatch and psrr_mismatch, 10 samples at every corner
   * - V2
     - done rose with VREF 0.55% from its final value and still moving, in a
       mismatch sample at ss_cold with a 10 us ramp.
     - medium
     - RECLOSE of 16 clock cycles, so done rises on edge 36; the ramp
       testbench prints the largest error of VREF from the done edge on.
     - Row done_settled, 0.5% or less in 8 samples at every corner
   * - V3
     - The temperature coefficient spread from 17 to 76 ppm/C over 8 samples
       at tt, and reached 93 ppm/C at ss, 1.98 V, low resistors.
     - medium
     - Input pair at L = 5 um, 0.12 mV sigma of offset (design notes 7.4).
       Then folding sources and mirror of twice the area, no midscale unit
       (which did not centre the residue of the search, as finding W1 later
       showed), and 5% more current in B (design notes 4.4 and 4.5).
     - Row tc_mismatch, 80 ppm/C or less in 8 samples at tt
   * - V4
     - Calibration and start-up at the slow and fast corners were run only
       with a forced offset, outside the sign-off configuration.
     - medium
     - The ramp testbench prints the residual offset; startup runs with
       mismatch at every corner.
     - Rows offset_residual and startup_mismatch
   * - V5
     - The pfet_01v8 1/16 um cascode-bias diodes stop a plain ngspice run at
       ss, -20 C ("Pclm is not positive").
     - low
     - Diodes of 0.42/8 um and MPNC of 0.5/4 um, outside the failing model
       bin (design notes 6.3).
     - Plain ngspice run of the psrr testbench at ss, -20 C
   * - V6
     - A clean CI run took 217 CPU minutes, at least 27 minutes on 8 cores,
       before any row above.
     - medium
     - Breakpoints after each clock edge in place of the 10 ns step cap
       (design notes 3.1); rows at the same point share runs.
     - CI time recorded in the README
   * - V7
     - The tc testbench swept a different mismatch draw from the one it
       calibrated, and points of its DC sweep that needed gmin stepping sat up
       to 0.5 mV off the curve.
     - medium
     - Same instance order ahead of the core in both decks, tight tolerances
       in the sweep (design notes 6.4 and 6.5).
     - Rows tc, tc_stretch and tc_mismatch
   * - V8
     - Without the midscale unit, code 100000 lies half a step off zero and
       the trim range fell to -14.4 to +14.5 mV at ss, -20 C.
     - medium
     - DAC diode narrowed to 70 um, -16.1 to +16.2 mV at ss, -20 C (design
       notes 1.4). The search itself is unchanged and still keeps the last
       code that the latch reads high.
     - Hand run of the trim testbench at ss; the model prints the trim step
       at every corner; row offset_residual
   * - V9
     - MP1 carries 1/1.05 of MP2, so with A equal to B the excess current of
       B flows in DT2 and the DTMOST currents are no longer equal.
     - low
     - Intended: the excess adds PTAT slope in a finer step than one resistor
       unit. The model takes the drawn mirror ratios from the netlist and
       agrees with the transistors within 0.1 mV.
     - Row model at every corner
   * - W4
     - VREF is R3 times the output branch current, outside the loop, so its
       output resistance is about R3: a DC load of 1 uA moves it by about
       170 mV, and a switched-capacitor load recovers with R3 times its
       capacitance. The datasheet did not say so.
     - low
     - The datasheet states the output resistance, the allowed load and that
       a buffer follows (sections 2 and 4.5). The psrr testbench prints the
       output resistance at 1 kHz and the line regulation at DC.
     - Rows rout and line_regulation, 10 samples at every corner
   * - W5
     - A clean clone with only the distribution's python3 on PATH stopped at
       once: pip refused to install into the externally managed interpreter.
     - medium
     - .ci/run and make build a virtual environment in build/venv; make, the
       tests and the command benches use its interpreter.
     - Clean-clone .ci/run with the system's python3 alone on PATH and an
       empty HOME
   * - W6
     - No leaf had a wire: every pin was a net label, and seven of the nine
       leaves were typed out by two scripts that placed hundreds of copies on
       a grid, so no mirror, cascode or pair could be seen.
     - medium
     - Every leaf redrawn in xschem with wires, arrays as vector instances,
       the reason for each size beside its device; the two writer scripts
       removed, and the resistor fault patches the schematic.
     - netgen comparison of each redrawn leaf against the earlier netlist,
       device properties included (design notes 10)
   * - W7
     - ``make run`` wrote a plot titled schematic while its run simulated the
       extracted dt_pair, r_ratio and in_pair.
     - low
     - The plot takes the corner from the run's deck and the netlist of each
       leaf from the run's cells, as the datasheet plots do.
     - Tests of the run banner and of the leaf sources (tests/test_plots.py)
   * - W1
     - A search that keeps the last code read high left every residue of the
       release on one side of zero (-0.57 to -0.08 mV), and a fresh draw at
       ff_hot reached -0.83 mV, beyond one step.
     - high
     - One DAC unit from the same mirror copy into fp while cal is high, half
       of the current a code moves, so every decision is taken half a step
       low (design notes 3.8). The systematic parts found on the way (the
       latch's kickback, the zeroing switch's charge and the threshold's
       relaxation) are removed by W2's fix.
     - Row offset_residual at -0.45 to 0.45 mV, 5 samples at every corner
   * - W2
     - The latch saw out (high impedance) against vth (a replica behind
       about 330 kohm), so its kickback was differential, and the latch
       testbench drove both inputs alike.
     - medium
     - Equal capacitors on both latch inputs, and the threshold sampled onto
       vth_s by a copy of the zeroing switch, so both inputs start from the
       same level with the same switch charge (design notes 3.9).
     - Row latch_offset, 10 samples at every corner, from the latch testbench
       that drives out as the amplifier does
   * - W3
     - The output noise was 174 uV rms at tt, four fifths thermal noise of
       the folding stage and of the out-of-loop MP3 and RS3.
     - medium
     - Folding sources and NMOS mirror degenerated, a five-unit MIM filter
       on vref, and the whole amplifier at twice its bias with CH at 35 pF,
       which halves the input pair's thermal noise power at VREF (design
       notes 1.7 and 11). The model testbench prints the densities and the
       five largest contributors.
     - Row noise at 100 uV at every corner (92.8 uV at ff_hot)
   * - P1
     - Half a DAC unit would move the decisions by a quarter step, because
       one code moves 2 Iu.
     - high
     - One whole unit, on fp, the node that raises the final B - A.
     - Row offset_residual; model search with the centring (tests/test_model.py)
   * - P2
     - Quieter sources alone left about 139 uV.
     - high
     - Both means together: degeneration and the vref filter.
     - Row noise
   * - P3
     - A large filter leaves VREF moving at done, and the ramp testbench took
       its final value while VREF still moved.
     - high
     - The filter is held at five units (12.4 pF); the ramp testbench prints
       how far VREF moved over its last 5 us. The filter also slowed the
       start-up at ff, 85 C, 1.62 V to 21 to 24 us. The amplifier at twice
       its bias slews VG back twice as fast and brings it to 5.3 to 9.9 us
       (design notes 11.3 and 11.4).
     - Rows done_settled, final_settled and startup_mismatch at every
       corner; the start-up at the crossings in sweeps/crossings.toml
