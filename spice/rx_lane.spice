.subckt rx_lane pad vref inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 reset rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rx_clk200 vdd vss

* PAD
xpad pad core vdd vss pad_esd

* SLICERS
xslicer0 core vref ck0 s0 vdd vss slicer
xslicer1 core vref ck90 s1 vdd vss slicer
xslicer2 core vref ck180 s2 vdd vss slicer
xslicer3 core vref ck270 s3 vdd vss slicer

* CLOCK
xring inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 ck0 ck90 ck180 ck270 vdd vss ring

* RETIMER
xretimer s0 s1 s2 s3 ck0 ck90 ck180 ck270 reset rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rx_clk200 vdd vss retimer

* WIRE LOADS
ccore core vss 10f $ pad to the four slicer inputs, 50 um
cvref vref vss 10f $ reference along the four slicers
cck0 ck0 vss 12f $ phase buffer to slicer and retimer, 60 um
cck90 ck90 vss 12f $ same length on every phase
cck180 ck180 vss 12f
cck270 ck270 vss 12f
cs0 s0 vss 5f $ slicer to retimer, 25 um
cs1 s1 vss 5f
cs2 s2 vss 5f
cs3 s3 vss 5f
cinject_p inject_p vss 3f $ tap from the bus to the ring
cinject_n inject_n vss 3f
.ends

.subckt clock_rx pad vref inject_p inject_n vdd vss
xpad pad core vdd vss pad_esd
xreceiver core vref inject_p inject_n vdd vss clock_receiver

* WIRE LOADS
ccore core vss 5f $ pad to receiver input
* The 1 mm injection bus is placed here at the receiver, so a one-lane deck still sees its whole wire load.
* The inputs of the other 15 rings are not included.
cbus_p inject_p vss 180f $ 1 mm of M3 each side
cbus_n inject_n vss 180f
.ends
