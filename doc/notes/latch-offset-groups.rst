Latch offset and its drift by device group
==========================================

In the StrongARM latch the input pairs charge XP and XN up from VSSA once CLKL falls. The regeneration PMOS pair
(XLATCHP, XLATCHPB) starts to conduct as soon as one of those nodes has risen by a threshold, and the NMOS pair
(XLATCHN, XLATCHNB) then completes the decision on OP and ON. Four reset devices hold XP, XN, OP and ON at VSSA
while CLKL is high. The offset before trim is carried by the regeneration pairs, while the part of it that moves
from ff at 27 C and 1.8 V to ff at 125 C and 1.98 V is carried by the reset devices. The figures below come from the
run of ``make latch-offset-groups`` on 2026-12-26 (commit 3fcc742 with the target's files added), whose record is
Latch offset by device group. That run searched the latch alone with mismatch on one device group at a time, 30
seeds at each of four corners.

Offset
------

The regeneration pairs gave 10.85 mV sigma at ff_27c_1v8 against 11.22 mV with every device drawn, 93.5% of the
variance, and 96.8% at tt, 83.0% at ss_cold and 60.9% at ff_hot. The input pairs gave 3.2 to 4.4 mV, most at ss_cold
(26.5% there). The input switches gave 0.8 to 2.1 mV, and the tail, the trim devices, the output buffers and the SR
latch 0.43 mV or less. The groups' variances summed to between 94.5% and 110.6% of the all-devices variance, and
each sample's all-devices offset differed from the sum of its groups' offsets by 0.10 to 0.38 mV rms, so the groups'
offsets add and each group can be resized on its own figure.

The sizes explain most of it. The threshold sigma of one device follows from the kit's mismatch coefficient over the
square root of its area, and the kit multiplies the nfet_01v8 figure by a factor that grows as W and L shrink (2.57
at W 0.84 and L 0.15, 4.15 at W 0.42 and L 0.15).

.. list-table::
   :header-rows: 1

   * - Devices
     - Type, W by L (um)
     - Threshold sigma of one device by the kit
   * - XINP, XINN, XREFP, XREFN
     - pfet_01v8_lvt, 6 by 1.5
     - 3.6 mV
   * - XLATCHP, XLATCHPB
     - pfet_01v8, 1 by 0.15
     - 15.1 mV
   * - XLATCHN, XLATCHNB
     - nfet_01v8, 0.84 by 0.15
     - 24.3 mV
   * - XRESETXP, XRESETXN, XRESETOP, XRESETON
     - nfet_01v8, 0.42 by 0.15
     - 55 mV

The regeneration devices are four to seven times worse matched than the input devices, and their group reaches the
input at 3.3 times the input pairs' figure (10.85 against 3.24 mV at ff_27c_1v8). The input pairs thus put little
gain ahead of them, which fits a PMOS pair that turns on once XP or XN has risen by a threshold, when the input
pairs' differential current has only begun to part the two nodes. Their offset hardly moves with the corner. Each
sample's change from ff_27c_1v8 to ff_hot has a sigma of 0.77 mV against 10.9 mV at both corners, so a trim set at
27 C and 1.8 V still cancels it at 125 C and 1.98 V. The runs do not split the PMOS pair from the NMOS pair.

Drift
-----

Each sample's change from ff_27c_1v8 to ff_hot has a sigma of 6.34 mV with every device drawn. The reset and clock
group carries 6.32 mV of it, 99.1% of the variance. Every other group's change is 0.86 mV or less. The clock devices
(XGATEP1, XGATEP2, XGATEN1, XGATEN2, XCLKP, XCLKN) drive CLKL, which both halves share, so the group's differential
part is the four reset devices, minimum nfet_01v8 devices at 55 mV each. The group's offset is 1.36 mV at
ff_27c_1v8, 1.16 mV at tt and 0.42 mV at ss_cold, but 7.00 mV at ff_hot, where it adds 25% of the offset variance.
The runs do not separate the four devices from one another, nor temperature from supply.

The common modes of the model bench's threshold run at tt are held at every corner, so these figures leave out
whatever the preamplifier's and ladder's own common-mode shift adds to the drift. With those held, the all-devices
sigma at ff_hot is 14.00 mV, against 14.75 mV at ff_hot's own common modes in Mismatch yield on the model.

Resizing
--------

The drift points at the four reset devices. They are minimum devices, and a larger area is the first change to try,
with this target run again on it. Their drains load XP, XN, OP and ON, whose capacitance sets the regeneration's
gain, so a resize is judged on the offset as well as on the drift. The offset before trim points at the regeneration
pairs. A 16-fold area there made the offset worse (Window-centre offset at fast and hot), because slower
regeneration weighs their mismatch more. Because their part does not drift, it sets the trim's range and the
uncalibrated yield, not the residual after calibration.
