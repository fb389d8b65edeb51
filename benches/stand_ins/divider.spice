* Divider stand-in at N = 16
.subckt divider clk ref realign n0 n1 n2 n3 n4 fb vdd vss
aadc [clk] [dclk] div_adc
adiv dclk dfb div_count
adac [dfb] [fb] div_dac
.model div_adc adc_bridge(in_low=0.8 in_high=1.0)
.model div_count d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=10p fall_delay=10p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends divider
