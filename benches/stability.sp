fenstep stability: driver amplifier four-port S-parameters, 1 to 100 GHz
* ---------------------------------------------------------------------------
* stability.sp  driver amplifier S-parameters for mu
* ---------------------------------------------------------------------------

vsup  vdd   0     {vdd}

* bias, with ib drawn by the drive-rail regulator
iref  vdd   iref  0.5m
xbias iref  vb    ib    vdd  0  da_bias
xrail ib    vdrv  vdrv  vdd   0  ronbias

* amplifier between 50 ohm ports
xdut  inp   inn   outp  outn  vb  vdd  0  da
vp1   inp   0     dc 0 ac 1 portnum 1 z0 50
vp2   inn   0     dc 0 ac 1 portnum 2 z0 50
vp3   outp  0     dc 0 ac 1 portnum 3 z0 50
vp4   outn  0     dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1

* The post script expects 100 points on a 1 GHz grid.
sp lin 100 1e9 100e9
wrdata stability_s.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
