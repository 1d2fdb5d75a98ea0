.. ==========================================================================
.. design_notes.rst  --  design failures met and their fixes
.. ==========================================================================

=======================
dasrefcal design notes
=======================

Each entry gives a failure met while the blocks were designed, its cause and
its fix. Figures come from the block testbenches under benches/blocks, run on
the schematic at the corner named.

1. Error amplifier
==================

1.1 PMOS folding sources lost their ratio
-----------------------------------------

A 2/8 um diode against 9/8 um folding sources gave a current ratio of 3.3
instead of 4.5 at equal VSD, because narrow pfet_01v8 devices carry less
current per width. The diode was widened to 4.5 um at 1 uA against two-finger
10 um sources, which costs 0.5 uA of supply current.

1.2 A kit model size stops ngspice
----------------------------------

pfet_01v8 at W = 4 um, nf = 2, L = 8 um stops ngspice with "Vsat is not
positive". The size is avoided.

1.3 Folding sources short of headroom
-------------------------------------

The long-channel pfet_01v8 threshold is about 1 V, so one cascode-bias diode
left the folding sources 0.26 V. Two stacked diodes give 0.37 V at tt and
0.30 V at ss, -20 C, 1.62 V.

1.4 Trim unit drifted with temperature and process
--------------------------------------------------

The unit current is about 1/170 of the DAC bias, and nfet_01v8 stops at
L = 20 um. A 16/2 um diode against 1/20 um units drifted 27% from -20 to 85 C.
An 88/5 um diode against 2/20 um units drifts 3%, but the step still fell to
0.447 mV at ss, which left a range of -14.3 to +13.9 mV. The diode was
narrowed to 78 um so that the range reaches 16 mV at ss, with a step of about
0.56 mV at tt.

1.5 Midscale was not zero
-------------------------

Binary steering of 63 units leaves one unit of imbalance at code 100000. A
fixed unit into fp makes fn - fp equal to 2 code - 64 units.

1.6 Output headroom at ff, 85 C, 1.62 V
---------------------------------------

The gain holds at 70 dB only up to 1.09 V at that crossing, set by the folding
source and PMOS cascode drops. VG of the core must stay below about 1.05 V
there.
