gopstimbias phase guard with phase A held and the clock stopped
.include $ROOT/ip/gopstimbias.spice

.param tpd=2u
.param tphase=22u

* solver
* KLU in place of Sparse, since Sparse's factorisation made the slow corner five times as
* slow as typ; this transient-only deck has no .noise, the analysis that KLU breaks.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
* The phase A request rises after the wake-up and stays high, and comp_clk is held low.
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {tphase} 0 {tphase+10n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
Rclk     comp_clk 0 1k

* code 10
Rcode3 code3 vddl 1k
Rcode2 code2 0 1k
Rcode1 code1 vddl 1k
Rcode0 code0 0 1k

* electrode pair with its ammeter
Rload e1 load_mid 20k
Vmeter load_mid e2 0

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save i(Vmeter) v(vdda) v(xdut.phase_a_h) v(phase_on)

* The largest step is 2 us, since only the timer capacitor moves between the edges. trtol=1
* makes the solver shorten its steps ahead of the expiry, which no source edge marks: with the
* default of 7 it met the expiry with steps of 1 to 10 us and stopped in the reference's HBTs.
option trtol=1
let tstop = 5m
tran 100n 5m 0 2u
let ie = i(Vmeter)
let ie_abs = abs(ie)

* request at the bridge and the phase current after it
meas tran vdda_level find v(vdda) at=20u
let half = vdda_level / 2
meas tran t_request when v(xdut.phase_a_h)=$&half rise=1
let t_phase = t_request + 100u
meas tran phase_i find ie at=$&t_phase
meas tran phase_on_v find v(phase_on) at=4.9m

* first step below 1 nA once the phase is on, or the end of the run
* The search works on the vectors and not with a measure, so that a phase that the guard
* never ends gives the run's length and not a failed measure.
let below = (ie_abs lt 1e-9) * (time gt t_phase)
let t_off = vecmin(time + (1 - below) * tstop)
if t_off gt tstop
  let t_off = tstop
end
let guard_time_ms = (t_off - t_request) * 1e3

* largest current from 10 us after the guard acted to the end, or the last current if it never did
let late = time gt (t_off + 10u)
let guard_current_na = vecmax(ie_abs * late) * 1e9
if t_off gt tstop - 20u
  let guard_current_na = ie_abs[length(ie_abs) - 1] * 1e9
end

* only a run that reached the end with the full current in the phase counts
let phase_ua = phase_i * 1e6
echo "phase_ua = $&phase_ua"
echo "phase_on_v = $&phase_on_v"
if vecmax(time) gt tstop - 1u
  if phase_i gt 1u
    echo "guard_time_ms = $&guard_time_ms"
    echo "guard_current_na = $&guard_current_na"
  end
end
.endc
.end
