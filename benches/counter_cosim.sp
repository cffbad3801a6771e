* counter_cosim.sp    counter co-simulated at two OSC frequencies
* ==============================================================================
* Run 'make -f rtl/cosim.mk cosim' first.

.param vdd=1.8

* ---- stimuli -----------------------------------------------------------------
Vclk  clk_src   0 PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk  clk_src   CLK   1k

Vrst  rst_src   0 PWL(0 0 0.2u 0 0.201u {vdd})
Rrst  rst_src   RST_N 1k

* TEST high from 1 us, low at 70 us to clear, high again at 72 us
Vtest test_src  0 PWL(0 0 1u 0 1.001u {vdd} 70u {vdd} 70.001u 0 72u 0 72.001u {vdd})
Rtest test_src  TEST  1k

* OSC is 1.0 MHz during the first measurement and 1.25 MHz during the second
Vslow slow_src  0 PULSE(0 {vdd} 0.3u 1n 1n 499n 1000n)
Vfast fast_src  0 PULSE(0 {vdd} 70.2u 1n 1n 399n 800n)
Bosc  osc_src   0 V = time < 70.1u ? v(slow_src) : v(fast_src)
Rosc  osc_src   OSC   1k

.include counter_cosim.inc

.control
set num_threads=1
tran 10n 135u

* RST_N carries no load, so its final level is the supply
let half      = v(rst_n)[length(time) - 1]/2
let done_bit  = v(done) gt half
let count_now = (v(count0) gt half) + 2*(v(count1) gt half) + 4*(v(count2) gt half)
+ + 8*(v(count3) gt half) + 16*(v(count4) gt half) + 32*(v(count5) gt half)
+ + 64*(v(count6) gt half) + 128*(v(count7) gt half) + 256*(v(count8) gt half)
+ + 512*(v(count9) gt half)

* ---- 1.0 MHz -----------------------------------------------------------------
meas tran count_slow find count_now at=69u
meas tran done_slow  find done_bit at=69u
meas tran done_time  when done_bit=0.5 rise=1

* ---- cleared by TEST low -----------------------------------------------------
meas tran count_clear find count_now at=71.9u
meas tran done_clear  find done_bit at=71.9u

* ---- 1.25 MHz ----------------------------------------------------------------
meas tran count_fast find count_now at=134u
meas tran done_fast  find done_bit at=134u

* ---- figures -----------------------------------------------------------------
let count      = count_slow
let done       = done_slow
let done_us    = (done_time - 1u)*1e6
let cleared    = (count_clear eq 0) and (done_clear eq 0)
let count_1p25 = count_fast
let done_1p25  = done_fast
echo "count = $&count"
echo "done = $&done"
echo "done_after_test_us = $&done_us"
echo "cleared = $&cleared"
echo "count_1p25mhz = $&count_1p25"
echo "done_1p25mhz = $&done_1p25"

* The window opens 320 clocks after TEST, so DONE must follow TEST by 64.0 to 65.5 us.
if count ne 320 or done ne 1 or count_1p25 ne 256 or done_1p25 ne 1 or cleared ne 1
  echo "error: counter result differs from 320 and 256 with DONE and clear"
  quit 1
end
if done_us lt 64.0 or done_us gt 65.5
  echo "error: DONE at $&done_us us after TEST, outside 64.0 to 65.5 us"
  quit 1
end
.endc

.end
