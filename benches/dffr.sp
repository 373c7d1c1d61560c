* TEL_DFFR capture at its stated setup and least high phase, and reset with its recovery and removal

* The deck can tell the corner only by its supply, so 1.2 V takes the typical values and anything
* lower the slow ones. The high phase is the Liberty's min pulse width of CLK, the setups are its
* setup of D and D_N against the CLK fall, recovery and removal are those of RESET_B rising
* against the CLK fall, and the reset pulse is the min pulse width of RESET_B low, each at the
* 30 ps transition of the edges below, and a test holds them to the committed Liberty. As in Liberty, a setup or recovery is the time by which the 50% crossing
* of the input leads that of the CLK fall, and a removal the time by which it follows it. Short is
* the value less 30% of its size.
.param typical = {vdd > 1.14 ? 1 : 0}
.param delta = {typical ? 300p : 500p}
.param high = {typical ? 534.498p : 896.064p}
.param setup_1 = {typical ? 120.467p : 196.392p}
.param setup_0 = {typical ? 120.327p : 194.754p}
.param recovery = {typical ? 120.230p : 211.970p}
.param removal = {typical ? -87.877p : -154.551p}
.param reset_width = {typical ? 162.478p : 243.336p}
.param short = 0.3

.param edge = 50p
.param period = 6n
.param block_high = 4n
.param first_clock = 0.3n
.param arrival = 100p
.param release = 100p
.param load = 5f

vclk clk 0 pulse(0 {vdd} {first_clock} {edge} {edge} {high - edge} {period})

* The repeat cases run on a clock whose first high and low phases are the block's, so that their
* first capture is settled and the low phase after it that of a block. From its second rise on it
* is the clock above.
.param second_clock = {first_clock + period}
.param third_clock = {first_clock + 2 * period}
vclk_settled clk_settled 0 pwl(0 0 {first_clock} 0 {first_clock + edge} {vdd}
+ {first_clock + block_high} {vdd} {first_clock + block_high + edge} 0
+ {second_clock} 0 {second_clock + edge} {vdd} {second_clock + high} {vdd} {second_clock + high + edge} 0
+ {third_clock} 0 {third_clock + edge} {vdd} {third_clock + high} {vdd} {third_clock + high + edge} 0)

* input pair over two cycles, each value 1 or 0, or 2 for neither rail, the first cycle high for
* first_high, which every case gives
* The asserted rail starts to rise at after the CLK rise starts, the late rail delta later. A
* late rail that would start after the pair's own discharge is held low, as a block's driver
* whose CLK has fallen never raises it.
.subckt capture_pair p p_n params: first=1 second=1 at=0 first_high=0
.param fall_1 = {first_high + release}
.param fall_2 = {high + release}
.param last_1 = {fall_1 - 2 * edge}
.param last_2 = {fall_2 - 2 * edge}
.param rise_p_1 = {arrival + (1 - first) * delta}
.param rise_p_n_1 = {arrival + first * delta}
.param rise_p_2 = {at + (1 - second) * delta}
.param rise_p_n_2 = {at + second * delta}
.param level_p_1 = {first < 2 && rise_p_1 <= last_1 ? vdd : 0}
.param level_p_n_1 = {first < 2 && rise_p_n_1 <= last_1 ? vdd : 0}
.param level_p_2 = {second < 2 && rise_p_2 <= last_2 ? vdd : 0}
.param level_p_n_2 = {second < 2 && rise_p_n_2 <= last_2 ? vdd : 0}
vp p 0 pwl(0 0 {first_clock + min(rise_p_1, last_1)} 0 {first_clock + min(rise_p_1, last_1) + edge} {level_p_1}
+ {first_clock + fall_1} {level_p_1} {first_clock + fall_1 + edge} 0
+ {second_clock + min(rise_p_2, last_2)} 0 {second_clock + min(rise_p_2, last_2) + edge} {level_p_2}
+ {second_clock + fall_2} {level_p_2} {second_clock + fall_2 + edge} 0)
vp_n p_n 0 pwl(0 0 {first_clock + min(rise_p_n_1, last_1)} 0 {first_clock + min(rise_p_n_1, last_1) + edge} {level_p_n_1}
+ {first_clock + fall_1} {level_p_n_1} {first_clock + fall_1 + edge} 0
+ {second_clock + min(rise_p_n_2, last_2)} 0 {second_clock + min(rise_p_n_2, last_2) + edge} {level_p_n_2}
+ {second_clock + fall_2} {level_p_n_2} {second_clock + fall_2 + edge} 0)
.ends capture_pair

* RESET_B is low from start to stop after the first CLK rise starts, start equal to stop keeps it
* high, and held starts it low
.subckt capture_case clk supply params: first=1 second=1 at=0 start=0 stop=0 held=0 first_high=0
.param before = {held ? 0 : vdd}
xpair d d_n capture_pair first={first} second={second} at={at} first_high={first_high}
vreset_b reset_b 0 pwl(0 {before} {first_clock + start} {before} {first_clock + start + edge} {start < stop ? 0 : vdd}
+ {first_clock + max(stop, start + 2 * edge)} {start < stop ? 0 : vdd} {first_clock + max(stop, start + 2 * edge) + edge} {vdd})
xcell d d_n clk reset_b q q_n supply 0 TEL_DFFR
cq q 0 {load}
cq_n q_n 0 {load}
.ends capture_case

* cases
* The first cycle stores the other value, so a capture that fails shows at the third CLK rise.
.param low_middle = {high + (period - high) / 2}
vsupply supply 0 {vdd}
xsetup_1 clk supply capture_case first=0 second=1 at={high - setup_1} first_high={high}
xsetup_0 clk supply capture_case first=1 second=0 at={high - setup_0} first_high={high}
xsetup_1_short clk supply capture_case first=0 second=1 at={high - (1 - short) * setup_1} first_high={high}
xsetup_0_short clk supply capture_case first=1 second=0 at={high - (1 - short) * setup_0} first_high={high}

* a settled capture of a bit, the block's low phase, and the same bit again at the stated high
* phase; the launch after the settled capture gives the delta of each bit that every capture is
* judged against
xrepeat_1 clk_settled supply capture_case first=1 second=1 at={arrival} first_high={block_high}
xrepeat_0 clk_settled supply capture_case first=0 second=0 at={arrival} first_high={block_high}

* reset, every case after a stored 1
xreset_none clk supply capture_case first=1 second=1 at={arrival} first_high={high}
xreset_low clk supply capture_case first=1 second=2 start={low_middle - reset_width / 2} stop={low_middle + reset_width / 2} first_high={high}
xreset_low_short clk supply capture_case first=1 second=2 start={low_middle - (1 - short) * reset_width / 2} stop={low_middle + (1 - short) * reset_width / 2} first_high={high}
xreset_high clk supply capture_case first=1 second=2 start={period + (high - reset_width) / 2} stop={period + (high + reset_width) / 2} first_high={high}
xreset_held clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={period + low_middle} first_high={high}

* recovery over a 0 held by RESET_B from the start, and removal of a reset that fell before the 1
.param second_fall = {period + high}
xrecovery clk supply capture_case first=0 second=1 at={arrival} held=1 stop={second_fall - recovery} first_high={high}
xrecovery_short clk supply capture_case first=0 second=1 at={arrival} held=1 stop={second_fall - (recovery - short * abs(recovery))} first_high={high}
xremoval clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={second_fall + removal} first_high={high}
xremoval_short clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={second_fall + removal - short * abs(removal)} first_high={high}

.control
set num_threads=1
set separator = _
set dot = .
set second = launch_2
set third = launch_3
set true_rail = d
set false_rail = d_n
set reset_rail = reset_b
set falling = fall
set rising = rise

tran 1p 13.4n 0 10p

let vmid = vecmax(v(clk)) / 2
meas tran clock_rise_2 when v(clk)=$&vmid rise=2
meas tran clock_fall_2 when v(clk)=$&vmid fall=2
meas tran clock_rise_3 when v(clk)=$&vmid rise=3
meas tran settled_fall_1 when v(clk_settled)=$&vmid fall=1
meas tran settled_rise_2 when v(clk_settled)=$&vmid rise=2
meas tran settled_rise_3 when v(clk_settled)=$&vmid rise=3

* launches at the second and third CLK rise, and the rails of the tested capture
foreach case repeat_1 repeat_0 setup_1 setup_0 setup_1_short setup_0_short reset_none reset_low reset_low_short reset_high reset_held recovery recovery_short removal removal_short
  foreach rail q q_n
    meas tran $case$separator$rail$separator$second when v(x$case$dot$rail)=$&vmid rise=1 td=$&clock_rise_2
    meas tran $case$separator$rail$separator$third when v(x$case$dot$rail)=$&vmid rise=1 td=$&clock_rise_3
  end
end
foreach case setup_1 setup_1_short recovery recovery_short removal removal_short
  meas tran $case$separator$true_rail when v(x$case$dot$true_rail)=$&vmid rise=1 td=$&clock_rise_2
end
foreach case setup_0 setup_0_short
  meas tran $case$separator$false_rail when v(x$case$dot$false_rail)=$&vmid rise=1 td=$&clock_rise_2
end
foreach case recovery recovery_short removal removal_short
  meas tran $case$separator$reset_rail when v(x$case$dot$reset_rail)=$&vmid rise=1 td=$&clock_rise_2
end
foreach case reset_low reset_low_short reset_high
  meas tran $case$separator$reset_rail$separator$falling when v(x$case$dot$reset_rail)=$&vmid fall=1
  meas tran $case$separator$reset_rail$separator$rising when v(x$case$dot$reset_rail)=$&vmid rise=1
end
.endc

.end
