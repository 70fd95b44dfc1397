* DATA TRANSMITTER
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 pad vdd vss
xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss serializer
xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 serial vdd vss mux4
xdriver serial drive vdd vss sst_driver
xpad pad drive vdd vss pad_esd

* WIRE LOADS
cq0 q0 vss 3f $ serializer to mux4, 20 um
cq1 q1 vss 3f
cq2 q2 vss 3f
cq3 q3 vss 3f
cserial serial vss 2f $ mux4 to driver, 10 um
cdrive drive vss 8f $ driver to the pad resistor, 20 um of wide metal
* The four phases run the same length to both cells, so they keep their spacing.
cck0 ck0 vss 8f
cck90 ck90 vss 8f
cck180 ck180 vss 8f
cck270 ck270 vss 8f
cclk200 clk200 vss 5f $ along the capture flops
.ends tx_lane

* FORWARDED CLOCK TRANSMITTER
* Data 1100 puts the rising edge on ck0 and the falling edge on ck180, through the same cells as a data bit.
.subckt clock_tx ck0 ck90 ck180 ck270 pad vdd vss
xmux vdd vdd vss vss ck0 ck90 ck180 ck270 serial vdd vss mux4
xdriver serial drive vdd vss sst_driver
xpad pad drive vdd vss pad_esd

* WIRE LOADS
cserial serial vss 2f $ mux4 to driver, 10 um
cdrive drive vss 8f $ driver to the pad resistor, 20 um of wide metal
cck0 ck0 vss 8f
cck90 ck90 vss 8f
cck180 ck180 vss 8f
cck270 ck270 vss 8f
.ends clock_tx
