* Sequencer RTL in d_cosim (Verilator) with kit buffers to and from the analog top
* (needs .param vdd, the kit's sg13g2_stdcell netlist and build/cosim/sequencer.so)
.subckt sequencer clk rst_n dpa dna dpb dnb ph selin rest code7 code6 code5 code4 code3 code2 code1
+ code0 valid sample vdd vss

* decisions from the halves' latches: one kit buffer each, then the bridge
xbdpa dpa_b dpa vdd vss sg13g2_buf_2
xbdna dna_b dna vdd vss sg13g2_buf_2
xbdpb dpb_b dpb vdd vss sg13g2_buf_2
xbdnb dnb_b dnb vdd vss sg13g2_buf_2

ain [clk rst_n dpa_b dna_b dpb_b dnb_b] [d_clk d_rst_n d_dpa d_dna d_dpb d_dnb] seq_in
.model seq_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p

* in[5:0] = {clk, rst_n, dpa, dna, dpb, dnb}; out[12:0] = {ph, selin, rest, valid, sample, code[7:0]}
adut [d_clk d_rst_n d_dpa d_dna d_dpb d_dnb]
+ [d_ph d_selin d_rest d_valid d_sample d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/cosim/sequencer.so" delay=100p

aout [d_ph d_selin d_rest d_valid d_sample d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [ph_d selin_d rest_d valid sample code7 code6 code5 code4 code3 code2 code1 code0] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* PH, SELIN and REST reach the analog top through kit buffers, as the drawn macro will
xbph ph ph_d vdd vss sg13g2_buf_2
xbsel selin selin_d vdd vss sg13g2_buf_2
xbrest rest rest_d vdd vss sg13g2_buf_2

.ends sequencer

* With XSPICE models in a deck ngspice merges breakpoints only within 10 delmin (2e-20 s at a
* 0.2 ns step): a step sum that ends 1e-19 s short of a clock edge then fails as "timestep too
* small". Merging within 1 fs cures it and moves no edge that matters.
.option minbreak=1e-15
