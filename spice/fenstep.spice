* ---------------------------------------------------------------------------
* fenstep.spice  attenuator, drivers, drive rail and amplifier
* ---------------------------------------------------------------------------
* Needs spice/atten_core.spice and the leaf cells. Wire loads are estimates
* until the blocks are drawn.

.subckt fenstep inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd vss

* bias and drive rail
xbias    iref vb ib vdd vss                  da_bias
xrail    ib vdrv vsense vdd vss              ronbias

* rail wire estimate, sense taken at the far driver
rrail    vdrv vdrvf                          3
crail    vdrvf vss                           60f
rsense   vdrvf vsense                        10

* drivers in line order, b5 drives both halves of the 16 dB bit
xdrv0    b4 ctl0 ctlb0 vdrvf vss             swdrv
xdrv1    b3 ctl1 ctlb1 vdrvf vss             swdrv
xdrv2    b0 ctl2 ctlb2 vdrvf vss             swdrv
xdrv3    b2 ctl3 ctlb3 vdrvf vss             swdrv
xdrv4    b1 ctl4 ctlb4 vdrvf vss             swdrv
xdrv5    b5 ctl5 ctlb5 vdrvf vss             swdrv
xdrv6    b5 ctl6 ctlb6 vdrvf vss             swdrv

* control wire estimates
cctl0    ctl0 vss 15f
cctl1    ctl1 vss 15f
cctl2    ctl2 vss 15f
cctl3    ctl3 vss 15f
cctl4    ctl4 vss 15f
cctl5    ctl5 vss 15f
cctl6    ctl6 vss 15f
cctlb0   ctlb0 vss 15f
cctlb1   ctlb1 vss 15f
cctlb2   ctlb2 vss 15f
cctlb3   ctlb3 vss 15f
cctlb4   ctlb4 vss 15f
cctlb5   ctlb5 vss 15f
cctlb6   ctlb6 vss 15f

* attenuator core
xcore    inp inn aoutp aoutn
+        ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+        ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss
+        atten_core

* core to amplifier wire estimate
cwirep   aoutp vss                           8f
cwiren   aoutn vss                           8f

* driver amplifier
xamp     aoutp aoutn outp outn vb vdd vss    da

.ends fenstep
