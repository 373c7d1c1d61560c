* TEL_DFFR CLK fall to Q and Q_N with 1 and with 0 stored, at points of the Liberty's fall tables

* Each case stores its bit by a settled capture at the block's clock, launches it at the next
* CLK rise and captures it again, so the bit is stored before, during and after the timed CLK
* fall. Both timed CLK edges are straight ramps from rail to rail lasting the case's table
* transition over 0.6, as the Liberty's header states, and both outputs carry the table load.
* The deck can tell the corner only by its supply, so 1.2 V takes the typical delta estimate and
* anything lower the slow one. The post script reads the applied transitions and loads back from
* the run and holds every case to its table point.
.option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.param delta = {vdd > 1.14 ? 300p : 500p}
.param edge = 50p
.param period = 6n
.param high = 4n
.param first_clock = 0.5n
.param arrival = 100p
.param settle = 1n

* rises and falls of CLK by their 50% points
.param rise_1 = {first_clock}
.param fall_1 = {first_clock + high}
.param rise_2 = {first_clock + period}
.param fall_2 = {first_clock + period + high}

.subckt fall_case supply params: bit=1 slew=0.02n load=1f
.param ramp = {slew / 0.6}
vclk clk 0 pwl(0 0 {rise_1 - edge / 2} 0 {rise_1 + edge / 2} {vdd} {fall_1 - edge / 2} {vdd} {fall_1 + edge / 2} 0
+ {rise_2 - ramp / 2} 0 {rise_2 + ramp / 2} {vdd} {fall_2 - ramp / 2} {vdd} {fall_2 + ramp / 2} 0)

* RESET_B is low only at power-up, so the operating point starts from a cleared latch
vreset_b reset_b 0 pwl(0 0 50p 0 {50p + edge} {vdd})

* both cycles raise the stored bit's rail first and the other delta later, after CLK is high,
* and discharge the pair once CLK is low
.param asserted_1 = {rise_1 + edge / 2 + arrival}
.param discharge_1 = {fall_1 + edge / 2 + arrival}
.param asserted_2 = {rise_2 + ramp / 2 + arrival}
.param discharge_2 = {fall_2 + ramp / 2 + settle}
.param d_1 = {asserted_1 + (1 - bit) * delta}
.param d_n_1 = {asserted_1 + bit * delta}
.param d_2 = {asserted_2 + (1 - bit) * delta}
.param d_n_2 = {asserted_2 + bit * delta}
vd d 0 pwl(0 0 {d_1} 0 {d_1 + edge} {vdd} {discharge_1} {vdd} {discharge_1 + edge} 0
+ {d_2} 0 {d_2 + edge} {vdd} {discharge_2} {vdd} {discharge_2 + edge} 0)
vd_n d_n 0 pwl(0 0 {d_n_1} 0 {d_n_1 + edge} {vdd} {discharge_1} {vdd} {discharge_1 + edge} 0
+ {d_n_2} 0 {d_n_2 + edge} {vdd} {discharge_2} {vdd} {discharge_2 + edge} 0)

xcell d d_n clk reset_b q q_n supply 0 TEL_DFFR
cq q 0 {load}
cq_n q_n 0 {load}
.ends fall_case

vsupply supply 0 {vdd}
vdelta applied_delta 0 {delta}

* cases, named by stored bit and by the positions of the transition and the load in the
* table's index (0.02, 0.05, 0.15, 0.4, 1 ns and 1, 5, 15, 40, 100 fF): the reverse diagonal,
* which takes every transition and every load once, and the two smallest diagonal points
xstored_1_at_4_0 supply fall_case bit=1 slew=1n load=1f
xstored_0_at_4_0 supply fall_case bit=0 slew=1n load=1f
xstored_1_at_3_1 supply fall_case bit=1 slew=0.4n load=5f
xstored_0_at_3_1 supply fall_case bit=0 slew=0.4n load=5f
xstored_1_at_2_2 supply fall_case bit=1 slew=0.15n load=15f
xstored_0_at_2_2 supply fall_case bit=0 slew=0.15n load=15f
xstored_1_at_1_3 supply fall_case bit=1 slew=0.05n load=40f
xstored_0_at_1_3 supply fall_case bit=0 slew=0.05n load=40f
xstored_1_at_0_4 supply fall_case bit=1 slew=0.02n load=100f
xstored_0_at_0_4 supply fall_case bit=0 slew=0.02n load=100f
xstored_1_at_0_0 supply fall_case bit=1 slew=0.02n load=1f
xstored_0_at_0_0 supply fall_case bit=0 slew=0.02n load=1f
xstored_1_at_1_1 supply fall_case bit=1 slew=0.05n load=5f
xstored_0_at_1_1 supply fall_case bit=0 slew=0.05n load=5f

.control
set num_threads=1
set separator = _
set dot = .
set instance = c.x
set capacitor = c
set capacitance = "[capacitance]"
set clock = clk
set rise = rise
set fall = fall
set fall_high = fall_high
set fall_low = fall_low
set done = done
set load = load

tran 2p 13.6n 0 5p

* Crossings of the timed cycle only: the launch order of its rise, the rails of D and D_N, and
* the timed fall of CLK and both outputs at 20, 50 and 80%, with the loads as simulated.
* Rising crossings are taken after 5.2 ns, when the first cycle's inputs have fallen and the
* slowest timed CLK rise has not begun, and falling ones after the timed rise, when the first
* cycle's outputs have fallen too.
meas tran supply_level find v(supply) at=1n
meas tran delta_applied find v(applied_delta) at=1n
let vmid = 0.5 * supply_level
let vlow = 0.2 * supply_level
let vhigh = 0.8 * supply_level
let vdone = 0.9 * supply_level
set after = 5.2n
set timed = 6.5n
foreach case stored_1_at_4_0 stored_0_at_4_0 stored_1_at_3_1 stored_0_at_3_1 stored_1_at_2_2 stored_0_at_2_2 stored_1_at_1_3 stored_0_at_1_3 stored_1_at_0_4 stored_0_at_0_4 stored_1_at_0_0 stored_0_at_0_0 stored_1_at_1_1 stored_0_at_1_1
  meas tran $case$separator$clock$separator$rise when v(x$case$dot$clock)=$&vmid rise=1 td=$after
  meas tran $case$separator$clock$separator$fall_high when v(x$case$dot$clock)=$&vhigh fall=1 td=$timed
  meas tran $case$separator$clock$separator$fall when v(x$case$dot$clock)=$&vmid fall=1 td=$timed
  meas tran $case$separator$clock$separator$fall_low when v(x$case$dot$clock)=$&vlow fall=1 td=$timed
  foreach rail d d_n
    meas tran $case$separator$rail$separator$rise when v(x$case$dot$rail)=$&vmid rise=1 td=$after
    meas tran $case$separator$rail$separator$fall when v(x$case$dot$rail)=$&vmid fall=1 td=$timed
  end
  foreach rail q q_n
    meas tran $case$separator$rail$separator$rise when v(x$case$dot$rail)=$&vmid rise=1 td=$after
    meas tran $case$separator$rail$separator$done when v(x$case$dot$rail)=$&vdone rise=1 td=$after
    meas tran $case$separator$rail$separator$fall_high when v(x$case$dot$rail)=$&vhigh fall=1 td=$timed
    meas tran $case$separator$rail$separator$fall when v(x$case$dot$rail)=$&vmid fall=1 td=$timed
    meas tran $case$separator$rail$separator$fall_low when v(x$case$dot$rail)=$&vlow fall=1 td=$timed
    let applied = @$instance$case$dot$capacitor$rail$capacitance
    echo $case$separator$rail$separator$load = $&applied
  end
end
.endc

.end
