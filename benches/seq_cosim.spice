* sequencer through d_cosim and icarus, with kit buffers on its outputs
* the bridges are referenced to node 0, so VSS must be the bench's ground
* the kit's standard cells come from the deck that includes this file
.subckt seq_cosim CLK PD NB3 NB2 NB1 NB0 NO3 NO2 NO1 NO0 EN_BIAS EN_OUT READY VDD VSS params: supply={vddd}

* input bridges
* one threshold at half the supply, so a slow edge never reads as x
AIN [CLK PD NB3 NB2 NB1 NB0 NO3 NO2 NO1 NO0] [dclk dpd dnb3 dnb2 dnb1 dnb0 dno3 dno2 dno1 dno0] seq_adc
.model seq_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=20p fall_delay=20p

* rtl/seq.sv
* signoff replaces $ROOT in the deck and links the file into the run folder
ASEQ [dclk dpd dnb3 dnb2 dnb1 dnb0 dno3 dno2 dno1 dno0] [dbias dout dready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=20p

* output bridges
ADAC [dbias dout dready] [abias aout aready] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=20p t_fall=20p

* pin drivers
XBIAS EN_BIAS abias VDD VSS sg13g2_buf_4
XOUT EN_OUT aout VDD VSS sg13g2_buf_4
XREADY READY aready VDD VSS sg13g2_buf_4
.ends
