rajpipe d_cosim smoke test of the calibration logic

.param vddd=1.8

* clock, reset and preset load
vclk clk_source 0 pulse(0 {vddd} 50n 100p 100p 49.9n 100n)
rclk clk_source clk_analog 100
vreset reset_source 0 pwl(0 0 120n 0 120.1n {vddd})
rreset reset_source reset_analog 100
vload load_source 0 pwl(0 0 120n 0 120.1n {vddd} 180n {vddd} 180.1n 0)
rload load_source load_analog 100

abridge [clk_analog reset_analog load_analog] [clk rst_n preset_load] input_bridge
.model input_bridge adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1p fall_delay=1p)

* forced pattern
* X = 32*2 + 63 = 127 sits above comparator 3's transition (112) with t3 low,
* so only comparator 3 steps up, one code every two conversions once it starts.
vhigh high_source 0 {vddd}
rhigh high_source high 100
vlow low_source 0 0
rlow low_source low 100
aone [high high high high high high high high high high high high high]
+ [cal_en preset23 preset21 preset20 preset1 t1 t0 b5 b4 b3 b2 b1 b0] input_bridge
azero [low low low low low low low low low low low low
+ low low low low low low low low low low low low low]
+ [pd preset22 preset19 preset18 preset17 preset16 preset15 preset14 preset13 preset12 preset11 preset10
+ preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2 preset0 t5 t4 t3 t2] input_bridge

* calibration logic
acal [clk rst_n pd cal_en preset_load preset23 preset22 preset21 preset20 preset19 preset18 preset17 preset16 preset15 preset14 preset13 preset12 preset11 preset10 preset9 preset8
+ preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0]
+ [trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0] calibration
.model calibration d_cosim(simulation="build/rtl/rajpipe_cosim.so" delay=100p)

* trim read-back
aout [trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12
+ trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [tr23 tr22 tr21 tr20 tr19 tr18 tr17 tr16 tr15 tr14 tr13 tr12
+ tr11 tr10 tr9 tr8 tr7 tr6 tr5 tr4 tr3 tr2 tr1 tr0] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
rtr0 tr0 0 100k
rtr1 tr1 0 100k
rtr2 tr2 0 100k
rtr3 tr3 0 100k
rtr4 tr4 0 100k
rtr5 tr5 0 100k
rtr6 tr6 0 100k
rtr7 tr7 0 100k
rtr8 tr8 0 100k
rtr9 tr9 0 100k
rtr10 tr10 0 100k
rtr11 tr11 0 100k
rtr12 tr12 0 100k
rtr13 tr13 0 100k
rtr14 tr14 0 100k
rtr15 tr15 0 100k
rtr16 tr16 0 100k
rtr17 tr17 0 100k
rtr18 tr18 0 100k
rtr19 tr19 0 100k
rtr20 tr20 0 100k
rtr21 tr21 0 100k
rtr22 tr22 0 100k
rtr23 tr23 0 100k

.control
set num_threads=1
tran 1n 3u

* comparator 6 at +3 and comparator 1 at -2 from the preset, comparator 3 at +5
* The logic ignores the first 16 conversions after reset, so comparator 3 starts to move near 1.8 us.
* Read back at 2.88 us, between its steps to +5 at 2.75 us and to +6 at 2.95 us, well before +7
* would hide how often it steps.
compose expected values -2 0 5 0 0 3
let failures = 0
let j = 0
repeat 6
  let code = 0
  let k = 0
  repeat 4
    let bit = 4 * j + k
    meas tran level find v(tr$&bit) at=2.88u
    if level > 0.9
      let code = code + 2^k
    end
    let k = k + 1
  end
  if code > 8
    let code = code - 8
  else
    let code = 0 - code
  end
  if code <> expected[j]
    let failures = failures + 1
  end
  let number = j + 1
  echo "code$&number = $&code"
  let j = j + 1
end
echo "cosim_smoke_failures = $&failures"
.endc

.end
