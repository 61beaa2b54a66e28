* tafslope back-to-back conversions for the converter bench

* count the DONE edges, 100 ns late so that each code is read before the input moves
adone_in [done] [done_d] sequence_in
apull count_enable sequence_high
acount0 count_enable done_d NULL NULL count0 count0b sequence_toggle
acount1 count_enable count0b NULL NULL count1 count1b sequence_toggle
acount2 count_enable count1b NULL NULL count2 count2b sequence_toggle
acount_out [count0 count1 count2] [index0 index1 index2] sequence_unit
bindex index 0 v = v(index0) + 2*v(index1) + 4*v(index2)

* first START, then each DONE again 4 us later, so the conveyor has 4 us to settle on the next level
vfirst first_src 0 pwl(0 0 {t0+0.2u} 0 {t0+0.2u+1n} {vdd} {t0+1.2u} {vdd} {t0+1.2u+1n} 0)
afirst_in [first_src] [first_d] sequence_in
adelay done_d again_d sequence_delay
aor [first_d again_d] start_d sequence_or
astart_out [start_d] [start_src] sequence_out
rstart start_src start 1k
cstart start 0 20f

.model sequence_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequence_high d_pullup
.model sequence_toggle d_tff clk_delay=100n ic=0
.model sequence_unit dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model sequence_delay d_buffer rise_delay=4u fall_delay=4u
.model sequence_or d_or
.model sequence_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
