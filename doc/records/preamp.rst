====================================
VASLO preamp records
====================================

The preamp of each slice is an nfet_01v8_lvt pair with res_high_po loads, a
25 fF MIM capacitor on each output and a tail of six bias-mirror units, which
carries 60 uA. Its outputs drive the StrongARM input pair. Each figure on
this page was printed by the command given with its table. The figures of
sections 3 to 6 come from the preamp's schematic, which its own testbenches
hold, and those of section 7 from the drawn preamp in the extracted slice.

1. Devices
==========

The sizes below are those that ``python3 sizing/vaslo_sizing.py`` chooses and
checks against ``cells/``.

=============  ================================  ==================================
Device         Size                              Reason
=============  ================================  ==================================
xm1, xm2       nfet_01v8_lvt w=40 l=0.5 nf=8     smallest width with gm/ID of 15 or
                                                 more at ff_1v98_125 and W*L of 20 um2
xr1a, xr1b,    res_high_po_0p69 l=15.25,         30.5 um a load, the longest
xr2a, xr2b     two in series a load              single strip with a drop of
                                                 0.45 V or less at tt, drawn as
                                                 two strips (15.42 kOhm at tt
                                                 with both ends)
xt1 to xt6     nfet_01v8 w=4 l=1                 the bias mirror unit, 10 uA each
xc1, xc2       cap_mim_m3_1 w=3.4 l=3.4          25 fF, divides the latch's kick on
                                                 the outputs (note on the kickback
                                                 offset in place)
=============  ================================  ==================================

2. Testbenches
==============

Both testbenches feed the tail from ``vaslo_bias`` with 10 uA and load the
preamp with ``vaslo_strongarm`` held in reset (ck low), its outputs with
``vaslo_srlatch``, all three as schematics without wire loads. The
``preamp`` testbench drives vin and vref in antiphase for the gain at 1 MHz
and its -3 dB point, and vin alone at 10 MHz for the input capacitance. It then
steps VIN to tap 1 and tap 15 plus and minus 2 LSB, with vref on the tap, and
prints VDS - VDSAT of every pair and tail device. The ``noise`` testbench
divides the output noise of ``.noise``, integrated from 1 kHz to 100 GHz, by
the gain at 1 MHz from vin alone. This is an estimate, because the latch's own
noise during its decision is not included.

The ``preamp_drawn`` testbench holds the extracted slice (C only) with ckl
low, so the latch is in reset, its vbn from ``vaslo_bias`` with the 100 fF
of the vbn route, and q held at 0 by a source. It reads the same gain and
pole as the ``preamp`` testbench and the noise as the ``noise`` testbench,
on the slice's own preamp outputs. It prints no figure unless both loads
drop 0.2 to 0.8 V, both latch outputs are high and the SR latch holds 0.
No row reads it.

3. Gain, bandwidth and input capacitance
========================================

The following table holds one run at each corner, inputs at 1.1 V. The
loads of commit 26603a2 are one l=30.5 strip each, and those of commit
56ade0e are two l=15.25 strips in series, as drawn. The gain must be at
least 6 at every corner.

Command::

    signoff sim signoff/vaslo.toml preamp --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 -j 3

=============  ====  =============  =============  ===========
Corner         Temp  gm*R           Pole (MHz)     Cin on vin
               (C)   26603a2 /      26603a2 /      (fF)
                     56ade0e        56ade0e        56ade0e
=============  ====  =============  =============  ===========
tt_1v80_27     27    8.32 / 8.59    244 / 237      113
ss_1v62_m40    -40   9.94 / 10.24   205 / 200      123
ss_1v62_m40    125   8.06 / 8.29    183 / 178      110
ff_1v98_125    125   6.52 / 6.73    294 / 286      103
=============  ====  =============  =============  ===========

The gain is least at ff_1v98_125, where low poly resistance and the hot pair
(gm/ID 17.5) give 6.73. The two strips' second end adds 3.5 % to each load
and about as much to the gain. The output capacitors lower the pole to
178 MHz at ss_1v62_m40 and 125 C, below the plan's first-cut aim of
200 MHz. This was accepted, because the outputs settle with a time constant
of 0.9 ns within the 20 ns between a VIN step and the next decision, and the
in-place offset needs the capacitors.

4. Headroom
===========

The following table holds VDS - VDSAT in mV of every pair and tail device at
1.62 V, ss, high poly resistance, from the schematic of commit 56ade0e at
ss_1v62_m40 with the command below. The output capacitors carry no DC. The
six tail units share one operating point, so they take one column. Every
device keeps a positive margin.

Command::

    signoff sim signoff/vaslo.toml preamp --corner ss_1v62_m40 --at temp=-40,125

====  =====  ======  ====  ====  ===========
Temp  Tap    VIN     xm1   xm2   xt1 to xt6
(C)          (LSB)
====  =====  ======  ====  ====  ===========
-40   1      -2      1064  580   167
-40   1      +2      531   1019  210
-40   15     -2      746   246   469
-40   15     +2      200   700   512
125   1      -2      853   441   187
125   1      +2      393   807   229
125   15     -2      534   116   486
125   15     +2      72    487   529
====  =====  ======  ====  ====  ===========

The least pair margin is 72 mV on xm1 at tap 15 plus 2 LSB and 125 C, where
the poly loads are highest and xm1 carries nearly the whole tail. With one
l=30.5 strip a load (commit 26603a2, same command) it read 94 mV, so the
drawn load's second end costs 22 mV of it. The least tail margin is 167 mV
at tap 1 minus 2 LSB and -40 C, as before.

5. Noise
========

The following table holds the input-referred noise estimate and the part of
it that the poly loads make, with the output capacitors, on the loads of
commit 26603a2 (one strip) and of commit 56ade0e (two strips). The own row
preamp_noise (at most 1 mV rms) has the noise testbench run at every corner.
The loads show thermal noise in ``.noise``, so the model is not silent. The
load part is the body's thermal term of one strip for commit 26603a2, and
the thermal terms of the body and head of all four strips for commit
56ade0e. The first build's preamp, before its capacitors and the smaller
latch input pair, read 242 uV at tt_1v80_27 (git history of this page).

Command::

    signoff sim signoff/vaslo.toml noise --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 -j 3

=============  ====  ==============  ==============
Corner         Temp  Noise           Of which loads
               (C)   (uV rms)        (uV rms)
                     26603a2 /       26603a2 /
                     56ade0e         56ade0e
=============  ====  ==============  ==============
tt_1v80_27     27    177 / 174       46 / 46
ss_1v62_m40    -40   127 / 126       32 / 31
ff_1v98_125    125   255 / 252       73 / 72
=============  ====  ==============  ==============

The model testbench takes the same figure at its own corner as the model's
input-referred noise.

6. Sizing run
=============

``make sizing`` (``python3 sizing/vaslo_sizing.py``) builds its own copy of
the preamp from the chosen sizes, with a diode-connected unit in place of
``vaslo_bias`` and the latch input pair as the load, and without the output
capacitors. Its copy carries each load as two strips of half the chosen
length in series, as drawn. On commit 56ade0e it printed gm*R of 8.56, 10.18
and 6.72 at tt_1v80_27, ss_1v62_m40 and ff_1v98_125, and least margins of
200 mV (pair) and 171 mV (tail) at ss_1v62_m40, -40 C, and 72 mV and 191 mV
at 125 C. Every size agrees with ``cells/``.

The length rule fits the resistance of one strip, with one end, so it
chooses 30.5 um as the longest single strip that drops 0.45 V or less at tt
with 30 uA. The drawn load of two 15.25 um strips is 3.5 % higher and drops
0.453 V at tt in the sizing's own preamp, just over that aim. The gain and
headroom checks hold with it.

The run fails on one check: the
StrongARM's own offset sigma, over 10 fixed-seed mismatch samples at the
1.57 V input common mode of ff_1v98_125 in 3 mV steps, is 18.7 mV against
the 15 mV that the plan budgets for the latch. The input pair was shrunk to
w=2 l=0.15 to cut the kickback in place (note on the kickback offset in
place), and the pair's own term alone is estimated at 15.9 mV. The slice's
offset sigma, which the specification limits to 5 mV, reads 3.43 mV at
ff_1v98_125 with this latch (one-slice records), so the budget line is
exceeded while the row holds. The miss is listed in ``signoff/pending``.

7. Drawn preamp
===============

The following table compares the ``preamp_drawn`` testbench, which holds the
preamp inside the extracted slice (C only), with the schematic testbenches,
all on commit 56ade0e. The gain agrees within 0.01 % at every corner, because
the extraction adds only capacitance, which the 1 MHz gain does not see. The
wiring lowers the pole by 16 to 20 %, and with it the noise bandwidth, so the
drawn preamp reads 9 to 11 % less noise than its schematic.

Commands::

    signoff sim signoff/vaslo.toml preamp_drawn --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 -j 3
    signoff sim signoff/vaslo.toml preamp_drawn --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --at temp=-40,125 -j 3

=============  ====  ================  ================  ================
Corner         Temp  gm*R              Pole (MHz)        Noise (uV rms)
               (C)   schematic /       schematic /       schematic /
                     drawn             drawn             drawn
=============  ====  ================  ================  ================
tt_1v80_27     27    8.587 / 8.587     237 / 195         174 / 158
ss_1v62_m40    -40   10.241 / 10.240   200 / 167         126 / 115
ss_1v62_m40    125   8.295 / 8.295     178 / 149         not run / 185
ff_1v98_125    125   6.727 / 6.728     286 / 229         252 / 226
=============  ====  ================  ================  ================

The rows preamp_gain and preamp_noise stay on the schematic. Its gain is
the drawn gain, its noise is the higher of the two, and the planted load
fault edits the schematic, which the extracted slice would not show. The
headroom rows need the pair's and tail's operating points, which only the
schematic names. At ss_1v62_m40 and 125 C the drawn pole of 149 MHz sets a
settling time constant of 1.1 ns, still well within the 20 ns before the
next decision. The second command also ran tt_1v80_27 and ff_1v98_125 at
-40 and 125 C, where the drawn gain agrees with the schematic's as closely.
