.subckt damfi_encoder clk rst_n fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 range_hi range_lo
+ dout0 dout1 dout2 dout3 dout4 dout5 ovr vdd vss

* INPUT BRIDGES
* Vectors go in the port order of rtl/damfi_encoder.sv, each bus most significant bit first.
ainputs [clk rst_n fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse7 coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 range_hi range_lo]
+ [d_clk d_rst_n d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_range_hi d_range_lo]
+ encoder_inputs

* RTL IN ICARUS
aencoder [d_clk d_rst_n d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_coarse7 d_coarse6 d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_range_hi d_range_lo]
+ [d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ovr] encoder_rtl

* OUTPUT BRIDGES
aoutputs [d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ovr] [dout5 dout4 dout3 dout2 dout1 dout0 ovr]
+ encoder_outputs

* One threshold at half the supply leaves no unknown band, which the register
* would take as a second falling clock edge.
.model encoder_inputs adc_bridge in_low={vdd/2} in_high={vdd/2}
* ngspice lowercases this string, so a path with capitals is never found. The bench copies the
* RTL image into the run folder, where ngspice runs, under a lowercase name.
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["damfi_encoder.vvp"]
.model encoder_outputs dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.ends damfi_encoder
