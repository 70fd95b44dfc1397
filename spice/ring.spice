* Santilo injection-locked ring

.subckt ring inject_p inject_n inject_enable ibias band0 band1 band2 band3 band4 band5 band6
+ code0 code1 code2 code3 code4 code5 ck0 ck90 ck180 ck270 vdd vss

* BIAS AND DETUNE
Xbias ibias band0 band1 band2 band3 band4 band5 band6 bias dac_bias vdd vss ring_bias
Xdac code0 code1 code2 code3 code4 code5 detune dac_bias vdd vss detune_dac

* STAGES
* The crossover is at stage 0's input, so stage k's out_p lags stage 0's out_p by k x 45 deg. The ring is
* laid out as a loop, so every ring net gets the same wire.
Xstage0 inject_p inject_n inject_enable ring3_n ring3_p ring0_p ring0_n detune bias vdd vss summing_stage
Xstage1 ring0_p ring0_n ring1_p ring1_n bias vdd vss delay_stage
Xstage2 ring1_p ring1_n ring2_p ring2_n bias vdd vss delay_stage
Xstage3 ring2_p ring2_n ring3_p ring3_n bias vdd vss delay_stage

* PHASE BUFFERS
Xbuffer0 ring1_p ring1_n ck0 vdd vss phase_buffer
Xbuffer180 ring1_n ring1_p ck180 vdd vss phase_buffer
Xbuffer90 ring3_p ring3_n ck90 vdd vss phase_buffer
Xbuffer270 ring3_n ring3_p ck270 vdd vss phase_buffer

* DUMMY LOADS
* Stages 0 and 2 carry the input stages of a buffer pair, as stages 1 and 3 carry their buffers, so every stage
* sees the same load.
Xdummy0_p ring0_p ring0_n vdd vss buffer_load
Xdummy0_n ring0_n ring0_p vdd vss buffer_load
Xdummy2_p ring2_p ring2_n vdd vss buffer_load
Xdummy2_n ring2_n ring2_p vdd vss buffer_load

* WIRE LOADS
Cwring0_p ring0_p vss 8f  $ estimated wire load
Cwring0_n ring0_n vss 8f  $ estimated wire load
Cwring1_p ring1_p vss 8f  $ estimated wire load
Cwring1_n ring1_n vss 8f  $ estimated wire load
Cwring2_p ring2_p vss 8f  $ estimated wire load
Cwring2_n ring2_n vss 8f  $ estimated wire load
Cwring3_p ring3_p vss 8f  $ estimated wire load
Cwring3_n ring3_n vss 8f  $ estimated wire load
Cwbias bias vss 20f  $ estimated wire load, runs to every cell
Cwdetune detune vss 5f  $ estimated wire load
.ends
