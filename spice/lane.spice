* DATA LANE
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 tx_pad rx_pad vref inject_p inject_n
+ inject_enable ibias band0 band1 band2 band3 band4 band5 band6 code0 code1 code2 code3 code4 code5 reset
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rx_clk200 vdd vss
xtransmit d0 d1 d2 d3 d4 d5 d6 d7 clk200 ck0 ck90 ck180 ck270 tx_pad vdd vss tx_lane
xreceive rx_pad vref inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 reset rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rx_clk200 vdd vss rx_lane
.ends lane
