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
     - Ramp runs at every corner with a built-in offset of each sign, VREF
       held within about one trim step of the matched value.
     - Forced-offset ramp runs at tt, ss_cold and ff_hot outside CI (design
       notes, section 5); the row in the sign-off configuration is open
   * - C2
     - The reset code was defined both as the preset and as midscale.
     - rst_n always loads the preset 111000, and the startup testbench
       reports a run that settles outside 0.45 to 0.9 V as never up.
     - Icarus testbench (reset in a step returns the preset), startup
       testbench, forced-offset start-up runs outside CI (design notes,
       section 5)
   * - C3
     - core_ok taken from B - A disappears when the loop regulates.
     - core_ok from the channel current of a replica DTMOST on node A,
       compared with a fraction of a copy of the branch current.
     - Rows startup and cal_time at every corner
   * - C4
     - A trimmed threshold mismatch of the input pair drifts by 0.35 times
       its value over the range, up to 51 ppm/C at three sigma.
     - Input pair sized for a non-scaling offset near 0.2 mV sigma; tc runs
       with trimmed mismatch of each sign.
     - Open: listed in the open items
