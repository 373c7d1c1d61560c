* SR2TEL_X1 setup and hold of D, at the stated values and 30% short of each

* The deck can tell the corner only by its supply, so 1.2 V takes the typical values and anything
* lower the slow ones. The stated values are the Liberty's setup and hold of D interpolated at the
* transition of the edges below (30 ps from 20% to 80% on D and CLK), held to the committed Liberty
* by a test, so a change of edge needs new values. As in Liberty, a setup is the time by which the
* 50% crossing of D leads that of CLK and a hold the time by which it trails, so the negative setups
* put D after CLK. Short is the same time less 30% of its size.
.param typical = {vdd > 1.14 ? 1 : 0}
.param setup_rise = {typical ? -42.38p : -68.90p}
.param setup_fall = {typical ? -39.97p : -68.91p}
.param hold_fall = {typical ? 230.07p : 388.39p}
.param hold_rise = {typical ? 256.27p : 430.85p}
.param short = 0.3

.param edge = 50p
.param period = 3n
.param high = 1.5n
.param first_clock = 0.3n
.param second_clock = {first_clock + period}
.param load = 5f

vclk clk 0 pwl(0 0 {first_clock} 0 {first_clock + edge} {vdd} {first_clock + high} {vdd} {first_clock + high + edge} 0
+ {second_clock} 0 {second_clock + edge} {vdd} {second_clock + high} {vdd} {second_clock + high + edge} 0)

* D holds old through the first cycle and crosses to new offset after the second CLK crossing
.subckt change_case clk supply params: old=0 new=1 offset=0
vd d 0 pwl(0 {old * vdd} {second_clock + offset} {old * vdd} {second_clock + offset + edge} {new * vdd})
xcell d clk y y_n supply 0 SR2TEL_X1
cy y 0 {load}
cy_n y_n 0 {load}
.ends change_case

* cases
vsupply supply 0 {vdd}
xsteady_0 clk supply change_case old=0 new=0 offset=-1n
xsteady_1 clk supply change_case old=1 new=1 offset=-1n
xsetup_rise clk supply change_case old=0 new=1 offset={-setup_rise}
xsetup_fall clk supply change_case old=1 new=0 offset={-setup_fall}
xhold_fall clk supply change_case old=1 new=0 offset={hold_fall}
xhold_rise clk supply change_case old=0 new=1 offset={hold_rise}
xsetup_rise_short clk supply change_case old=0 new=1 offset={-(setup_rise - short * abs(setup_rise))}
xsetup_fall_short clk supply change_case old=1 new=0 offset={-(setup_fall - short * abs(setup_fall))}
xhold_fall_short clk supply change_case old=1 new=0 offset={hold_fall - short * abs(hold_fall)}
xhold_rise_short clk supply change_case old=0 new=1 offset={hold_rise - short * abs(hold_rise)}

.control
set num_threads=1
set separator = _
set dot = .
set data = d

* A rail that is left partly discharged near a setup edge moves with the time step, so the
* step is bounded at 2 ps here against 10 ps in the order bench.
tran 1p 5.6n 0 2p

let vmid = vecmax(v(clk)) / 2
meas tran clock_second when v(clk)=$&vmid rise=2

foreach case steady_0 steady_1 setup_rise setup_fall hold_fall hold_rise setup_rise_short setup_fall_short hold_fall_short hold_rise_short
  foreach rail y y_n
    meas tran $case$separator$rail when v(x$case$dot$rail)=$&vmid rise=1 td=$&clock_second
  end
end

* the steady cases have no crossing of D
foreach case setup_rise setup_fall hold_fall hold_rise setup_rise_short setup_fall_short hold_fall_short hold_rise_short
  meas tran $case$separator$data when v(x$case$dot$data)=$&vmid cross=1
end
.endc

.end
