* TEL_DFFR least D to D_N separation that stores the right bit, D first and D_N first

* The deck can tell the corner only by its supply, so 1.2 V takes the typical delta estimate and
* anything lower the slow one. The search starts at a tenth of it, twice the row's bound.
.param delta = {vdd > 1.14 ? 300p : 500p}
.param top = {0.1 * delta}
.param separation_d_first = {top}
.param separation_d_n_first = {top}
.param edge = 50p
.param period = 1.6n
.param high = 0.8n
.param first_clock = 0.3n
.param arrival = 100p
.param release = 100p
.param load = 5f

vclk clk 0 pulse(0 {vdd} {first_clock} {edge} {edge} {high - edge} {period})

* The first high phase stores the other bit, by a whole delta, so a capture that fails shows at
* the third CLK rise. The second high phase applies the tested separation.
.subckt separation_case clk supply params: d=1 separation=0
.param second_clock = {first_clock + period}
.param rise_p = {arrival + (1 - d) * separation}
.param rise_p_n = {arrival + d * separation}
.param old_p = {arrival + d * delta}
.param old_p_n = {arrival + (1 - d) * delta}
.param fall = {high + release}
vp p 0 pwl(0 0 {first_clock + old_p} 0 {first_clock + old_p + edge} {vdd} {first_clock + fall} {vdd} {first_clock + fall + edge} 0
+ {second_clock + rise_p} 0 {second_clock + rise_p + edge} {vdd} {second_clock + fall} {vdd} {second_clock + fall + edge} 0)
vp_n p_n 0 pwl(0 0 {first_clock + old_p_n} 0 {first_clock + old_p_n + edge} {vdd} {first_clock + fall} {vdd} {first_clock + fall + edge} 0
+ {second_clock + rise_p_n} 0 {second_clock + rise_p_n + edge} {vdd} {second_clock + fall} {vdd} {second_clock + fall + edge} 0)
xcell p p_n clk supply q q_n supply 0 TEL_DFFR
cq q 0 {load}
cq_n q_n 0 {load}
.ends separation_case

vsupply supply 0 {vdd}
xd_first clk supply separation_case d=1 separation={separation_d_first}
xd_n_first clk supply separation_case d=0 separation={separation_d_n_first}
vexpected_delta expected_delta 0 {delta}
vexpected_top expected_top 0 {top}

.control
set num_threads=1

* Bisection of each direction on its own, six halvings below the top. Every try prints its
* applied rails and the crossings of its launch, and the post script judges them again. Vectors
* do not outlive the plot of their run, so the search keeps its state in variables.
set low_d = 0
set low_d_n = 0
set try = 0
repeat 7
  if $try > 0
    let middle = ($low_d + $high_d) / 2
    set separation_d = "$&middle"
    let middle = ($low_d_n + $high_d_n) / 2
    set separation_d_n = "$&middle"
    alterparam separation_d_first = $separation_d
    alterparam separation_d_n_first = $separation_d_n
    reset
  end
  tran 1p 4.5n 0 10p
  let vmid = vecmax(v(clk)) / 2
  let half_delta = v(expected_delta)[0] / 2
  if $try = 0
    let applied_delta = v(expected_delta)[0]
    let applied_top = v(expected_top)[0]
    set high_d = "$&applied_top"
    set high_d_n = "$&applied_top"
    echo expected_delta = $&applied_delta
    echo expected_top = $&applied_top
  end
  meas tran clock_second when v(clk)=$&vmid rise=2
  meas tran clock_third when v(clk)=$&vmid rise=3
  meas tran d_first_p when v(xd_first.p)=$&vmid rise=1 td=$&clock_second
  meas tran d_first_p_n when v(xd_first.p_n)=$&vmid rise=1 td=$&clock_second
  meas tran d_first_q when v(xd_first.q)=$&vmid rise=1 td=$&clock_third
  meas tran d_first_q_n when v(xd_first.q_n)=$&vmid rise=1 td=$&clock_third
  meas tran d_n_first_p when v(xd_n_first.p)=$&vmid rise=1 td=$&clock_second
  meas tran d_n_first_p_n when v(xd_n_first.p_n)=$&vmid rise=1 td=$&clock_second
  meas tran d_n_first_q when v(xd_n_first.q)=$&vmid rise=1 td=$&clock_third
  meas tran d_n_first_q_n when v(xd_n_first.q_n)=$&vmid rise=1 td=$&clock_third
  echo clock_third_try_$try = $&clock_third
  echo d_first_d_try_$try = $&d_first_p
  echo d_first_d_n_try_$try = $&d_first_p_n
  echo d_first_q_try_$try = $&d_first_q
  echo d_first_q_n_try_$try = $&d_first_q_n
  echo d_n_first_d_try_$try = $&d_n_first_p
  echo d_n_first_d_n_try_$try = $&d_n_first_p_n
  echo d_n_first_q_try_$try = $&d_n_first_q
  echo d_n_first_q_n_try_$try = $&d_n_first_q_n
  if $try > 0
    if d_first_q_n - d_first_q > half_delta
      set high_d = "$separation_d"
    else
      set low_d = "$separation_d"
    end
    if d_n_first_q - d_n_first_q_n > half_delta
      set high_d_n = "$separation_d_n"
    else
      set low_d_n = "$separation_d_n"
    end
  end
  let next = $try + 1
  set try = "$&next"
end
.endc

.end
