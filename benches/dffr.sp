* TEL_DFFR capture at its stated setup and least high phase, and reset with its recovery and removal

* The deck can tell the corner only by its supply, so 1.2 V takes the typical values and anything
* lower the slow ones. The high phase is the Liberty's min pulse width of CLK, the setups are its
* setup of D and D_N against the CLK fall, and recovery and removal are those of RESET_B rising
* against the CLK fall, each at the 30 ps transition of the edges below, and a test holds them to
* the committed Liberty. As in Liberty, a setup or recovery is the time by which the 50% crossing
* of the input leads that of the CLK fall, and a removal the time by which it follows it. Short is
* the value less 30% of its size.
.param typical = {vdd > 1.14 ? 1 : 0}
.param delta = {typical ? 300p : 500p}
.param high = {typical ? 528.142p : 748.519p}
.param setup_1 = {typical ? 120.467p : 196.392p}
.param setup_0 = {typical ? 120.319p : 201.790p}
.param recovery = {typical ? 120.230p : 211.970p}
.param removal = {typical ? -87.877p : -154.551p}
.param short = 0.3

.param edge = 50p
.param period = 6n
.param first_clock = 0.3n
.param arrival = 100p
.param release = 100p
.param reset_width = 200p
.param load = 5f

vclk clk 0 pulse(0 {vdd} {first_clock} {edge} {edge} {high - edge} {period})

* input pair over two cycles, each value 1 or 0, or 2 for neither rail
* The asserted rail starts to rise at after the CLK rise starts, the late rail delta later. A
* late rail that would start after the pair's own discharge is held low, as a block's driver
* whose CLK has fallen never raises it.
.subckt capture_pair p p_n params: first=1 second=1 at=0
.param second_clock = {first_clock + period}
.param fall = {high + release}
.param last = {fall - 2 * edge}
.param rise_p_1 = {arrival + (1 - first) * delta}
.param rise_p_n_1 = {arrival + first * delta}
.param rise_p_2 = {at + (1 - second) * delta}
.param rise_p_n_2 = {at + second * delta}
.param level_p_1 = {first < 2 && rise_p_1 <= last ? vdd : 0}
.param level_p_n_1 = {first < 2 && rise_p_n_1 <= last ? vdd : 0}
.param level_p_2 = {second < 2 && rise_p_2 <= last ? vdd : 0}
.param level_p_n_2 = {second < 2 && rise_p_n_2 <= last ? vdd : 0}
vp p 0 pwl(0 0 {first_clock + min(rise_p_1, last)} 0 {first_clock + min(rise_p_1, last) + edge} {level_p_1}
+ {first_clock + fall} {level_p_1} {first_clock + fall + edge} 0
+ {second_clock + min(rise_p_2, last)} 0 {second_clock + min(rise_p_2, last) + edge} {level_p_2}
+ {second_clock + fall} {level_p_2} {second_clock + fall + edge} 0)
vp_n p_n 0 pwl(0 0 {first_clock + min(rise_p_n_1, last)} 0 {first_clock + min(rise_p_n_1, last) + edge} {level_p_n_1}
+ {first_clock + fall} {level_p_n_1} {first_clock + fall + edge} 0
+ {second_clock + min(rise_p_n_2, last)} 0 {second_clock + min(rise_p_n_2, last) + edge} {level_p_n_2}
+ {second_clock + fall} {level_p_n_2} {second_clock + fall + edge} 0)
.ends capture_pair

* RESET_B is low from start to stop after the first CLK rise starts, start equal to stop keeps it
* high, and held starts it low
.subckt capture_case clk supply params: first=1 second=1 at=0 start=0 stop=0 held=0
.param before = {held ? 0 : vdd}
xpair d d_n capture_pair first={first} second={second} at={at}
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
xsteady_1 clk supply capture_case first=1 second=1 at={arrival}
xsteady_0 clk supply capture_case first=0 second=0 at={arrival}
xsetup_1 clk supply capture_case first=0 second=1 at={high - setup_1}
xsetup_0 clk supply capture_case first=1 second=0 at={high - setup_0}
xsetup_1_short clk supply capture_case first=0 second=1 at={high - (1 - short) * setup_1}
xsetup_0_short clk supply capture_case first=1 second=0 at={high - (1 - short) * setup_0}

* reset, every case after a stored 1
xreset_none clk supply capture_case first=1 second=1 at={arrival}
xreset_low clk supply capture_case first=1 second=2 start={low_middle - reset_width / 2} stop={low_middle + reset_width / 2}
xreset_high clk supply capture_case first=1 second=2 start={period + (high - reset_width) / 2} stop={period + (high + reset_width) / 2}
xreset_held clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={period + low_middle}

* recovery over a 0 held by RESET_B from the start, and removal of a reset that fell before the 1
.param second_fall = {period + high}
xrecovery clk supply capture_case first=0 second=1 at={arrival} held=1 stop={second_fall - recovery}
xrecovery_short clk supply capture_case first=0 second=1 at={arrival} held=1 stop={second_fall - (recovery - short * abs(recovery))}
xremoval clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={second_fall + removal}
xremoval_short clk supply capture_case first=1 second=1 at={arrival} start={low_middle} stop={second_fall + removal - short * abs(removal)}

.control
set num_threads=1
set separator = _
set dot = .
set second = launch_2
set third = launch_3
set true_rail = d
set false_rail = d_n
set reset_rail = reset_b

tran 1p 13.4n 0 10p

let vmid = vecmax(v(clk)) / 2
meas tran clock_rise_2 when v(clk)=$&vmid rise=2
meas tran clock_fall_2 when v(clk)=$&vmid fall=2
meas tran clock_rise_3 when v(clk)=$&vmid rise=3

* launches at the second and third CLK rise, and the rails of the tested capture
foreach case steady_1 steady_0 setup_1 setup_0 setup_1_short setup_0_short reset_none reset_low reset_high reset_held recovery recovery_short removal removal_short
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
.endc

.end
