====================================
VASLO preamp records
====================================

The preamp of each slice is an nfet_01v8_lvt pair with res_high_po loads, a
25 fF MIM capacitor on each output and a tail of six bias-mirror units, which
carries 60 uA. Its outputs drive the StrongARM input pair. Every figure on
this page comes from the schematic and was printed by the command given with
its table. The preamp's own testbenches hold its schematic while the drawn
slice is simulated extracted everywhere else.

1. Devices
==========

The sizes below are those that ``python3 sizing/vaslo_sizing.py`` chooses and
checks against ``cells/``.

=============  ================================  ==================================
Device         Size                              Reason
=============  ================================  ==================================
xm1, xm2       nfet_01v8_lvt w=40 l=0.5 nf=8     smallest width with gm/ID of 15 or
                                                 more at ff_1v98_125 and W*L of 20 um2
xr1, xr2       res_high_po_0p69 l=30.5           longest with a drop of 0.45 V or
                                                 less at tt (14.9 kOhm)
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

3. Gain, bandwidth and input capacitance
========================================

The following table holds one run at each corner, inputs at 1.1 V, on the
cells of commit 08c8bad. The gain must be at least 6 at ff_1v98_125.

Command::

    signoff sim signoff/vaslo.toml preamp --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 -j 3

=============  ====  ======  ==========  ===========
Corner         Temp  gm*R    Pole (MHz)  Cin on vin
               (C)                       (fF)
=============  ====  ======  ==========  ===========
tt_1v80_27     27    8.32    244         112
ss_1v62_m40    -40   9.94    205         121
ss_1v62_m40    125   8.06    183         108
ff_1v98_125    125   6.52    294         102
=============  ====  ======  ==========  ===========

The gain is least at ff_1v98_125, where low poly resistance and the hot pair
(gm/ID 17.5) give 6.52. The output capacitors lower the pole from 363 to
183 MHz at ss_1v62_m40 and 125 C, below the plan's first-cut aim of
200 MHz. This was accepted, because the outputs settle with a time constant
of 0.9 ns within the 20 ns between a VIN step and the next decision, and the
in-place offset needs the capacitors.

4. Headroom
===========

The following table holds VDS - VDSAT in mV of every pair and tail device at
1.62 V, ss, high poly resistance, from the first build's schematic runs at
ss_1v62_m40 with the command below. The output capacitors carry no DC, and
run A of the README (commit 9c14844, preamp schematic) gives the same least
margins, 93.65 mV for the pair and 167.22 mV for the tail. The six tail
units share one operating point, so they take one column. Every device keeps
a positive margin.

Command::

    signoff sim signoff/vaslo.toml preamp --corner ss_1v62_m40 --at temp=-40,125

====  =====  ======  ====  ====  ===========
Temp  Tap    VIN     xm1   xm2   xt1 to xt6
(C)          (LSB)
====  =====  ======  ====  ====  ===========
-40   1      -2      1073  603   167
-40   1      +2      555   1028  210
-40   15     -2      756   270   469
-40   15     +2      224   710   512
125   1      -2      864   464   187
125   1      +2      416   819   229
125   15     -2      546   138   486
125   15     +2      94    500   529
====  =====  ======  ====  ====  ===========

The least pair margin is 94 mV on xm1 at tap 15 plus 2 LSB and 125 C, where
the poly loads are 1.21 times typical and xm1 carries nearly the whole tail.
The least tail margin is 167 mV at tap 1 minus 2 LSB and -40 C.

5. Noise
========

The following table holds the input-referred noise estimate and the part of
it that the two poly loads make, on the present preamp with its output
capacitors, from the whole sign-off run of commit 7547bea (run C of the
README), where the own row preamp_noise (at most 1 mV rms) has the noise
testbench run at every corner. The loads show thermal noise in ``.noise``
(their ``rbody_thermal`` terms), so the model is not silent. The first
build's preamp, before its capacitors and the smaller latch input pair, read
242 uV at tt_1v80_27 (git history of this page).

=============  ====  ==========  ==============
Corner         Temp  Noise       Of which loads
               (C)   (uV rms)    (uV rms)
=============  ====  ==========  ==============
tt_1v80_27     27    177         46
ss_1v62_m40    -40   127         32
ff_1v98_125    125   255         73
=============  ====  ==========  ==============

The model testbench takes the same figure at its own corner as the model's
input-referred noise.

6. Sizing run
=============

``make sizing`` (``python3 sizing/vaslo_sizing.py``) builds its own copy of
the preamp from the chosen sizes, with a diode-connected unit in place of
``vaslo_bias`` and the latch input pair as the load, and without the output
capacitors. On commit 9c14844's cells it printed gm*R of 8.30, 9.88 and 6.52
at tt_1v80_27, ss_1v62_m40 and ff_1v98_125, and least margins of 223 mV
(pair) and 171 mV (tail) at ss_1v62_m40, -40 C, and 93 mV and 192 mV at
125 C. Every size agrees with ``cells/``. It fails on one check: the
StrongARM's own offset sigma, over 10 fixed-seed mismatch samples at the
1.57 V input common mode of ff_1v98_125 in 3 mV steps, is 18.7 mV against
the 15 mV that the plan budgets for the latch. The input pair was shrunk to
w=2 l=0.15 to cut the kickback in place (note on the kickback offset in
place), and the pair's own term alone is estimated at 15.9 mV. The slice's
offset sigma, which the specification limits to 5 mV, reads 3.43 mV at
ff_1v98_125 with this latch (one-slice records), so the budget line is
exceeded while the row holds. The miss is listed in ``signoff/pending``.
