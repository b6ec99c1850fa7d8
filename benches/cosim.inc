* Calibration logic in d_cosim

* clock, reset and enable from the bench through the input bridge
aclk [clk rst_n en cmp] [dclk drst den dcmp] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

* the SAR itself, compiled from rtl/ by make cosim
acal [dclk drst den dcmp] [dd5 dd4 dd3 dd2 dd1 dd0 dcal dcmpen ddone] euplo_cal
.model euplo_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/euplo_cal.vvp"]

* outputs with 100 ns edges, into the channel through 1 k
aout [dd5 dd4 dd3 dd2 dd1 dd0 dcal dcmpen ddone] [ld5 ld4 ld3 ld2 ld1 ld0 lcal lcen done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100n t_fall=100n)
rd0 ld0 d0 1k
rd1 ld1 d1 1k
rd2 ld2 d2 1k
rd3 ld3 d3 1k
rd4 ld4 d4 1k
rd5 ld5 d5 1k
rcal lcal cal 1k
rcen lcen cmp_en 1k
cdone done 0 5f

* 50 kHz clock with 100 ns edges, reset released at 2 us
vclk clk 0 pulse(0 {vdd} 10u 100n 100n 9.9u 20u)
vrst rst_n 0 pwl(0 0 2u 0 2.1u {vdd})
