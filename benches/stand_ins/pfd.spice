* Detector stand-in
.subckt pfd ref fb hold up upb dn dnb vdd vss
aadc [ref fb hold vdd] [dref dfb dhold done] pfd_adc
aup done dref null drst dup dupb pfd_dff
adn done dfb null drst ddn ddnb pfd_dff
aboth [dup ddn] dboth pfd_and
areset [dboth dhold] drst pfd_or
adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.8 in_high=1.0)
.model pfd_dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=250p fall_delay=250p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd
