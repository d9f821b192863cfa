gopstimbias output current against code, stepped from 0 to 15 during phase A into 20 kOhm
.include $ROOT/ip/gopstimbias.spice

.param tpd=2u
.param tphase=12u
.param tstart=20u
.param thold=5u
.param tedge=10n
.csparam first_end={tstart}
.csparam hold={thold}

* solver
* KLU in place of Sparse, as in the output bench; this transient-only deck has no .noise.
.option klu

* supplies
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddl vddl 0 {vdd_logic}

* control pins through the driver's source resistance
Vpd      pd_src      0 pwl(0 {vdd_logic} {tpd} {vdd_logic} {tpd+10n} 0)
Rpd      pd_src      pd 1k
Vphase_a phase_a_src 0 pwl(0 0 {tphase} 0 {tphase+10n} {vdd_logic})
Rphase_a phase_a_src phase_a 1k
Rphase_b phase_b 0 1k
Rclk     comp_clk 0 1k

* code pins as a binary count, code 0 until tstart and the next code every thold
* The code changes while phase A is on, so one wake-up serves all sixteen codes. Each code
* is read over the microsecond that ends 50 ns before the next. Sixteen runs of the output
* bench's timing, one a code, gave the same currents to 20 pA at typ in eleven times the time.
Vcode0 code0_src 0 pulse(0 {vdd_logic} {tstart}         {tedge} {tedge} {thold-tedge}   {2*thold})
Vcode1 code1_src 0 pulse(0 {vdd_logic} {tstart+thold}   {tedge} {tedge} {2*thold-tedge} {4*thold})
Vcode2 code2_src 0 pulse(0 {vdd_logic} {tstart+3*thold} {tedge} {tedge} {4*thold-tedge} {8*thold})
Vcode3 code3_src 0 pulse(0 {vdd_logic} {tstart+7*thold} {tedge} {tedge} {8*thold-tedge} {16*thold})
Rcode3 code3_src code3 1k
Rcode2 code2_src code2 1k
Rcode1 code1_src code1 1k
Rcode0 code0_src code0 1k

* electrode pair with its ammeter
Rload e1 load_mid 20k
Vmeter load_mid e2 0

Xdut vdda vddl 0 e1 e2 pd phase_a phase_b comp_clk code3 code2 code1 code0 flag phase_on gopstimbias

.control
set num_threads=1
save i(Vmeter)
let currents = vector(16)
tran 20n 95u 0 100n

let index = 0
while index < 16
  let stop = first_end + index * hold - 50n
  let start = stop - 1u
  meas tran iout avg i(Vmeter) from=$&start to=$&stop
  let currents[index] = iout * 1e6
  let iout_ua = iout * 1e6
  echo "iout_code{$&index}_ua = $&iout_ua"
  let index = index + 1
end

setplot new
let code = vector(16)
let iout_ua = const.currents
setscale code
set wr_singlescale
set wr_vecnames
wrdata code_sweep.dat iout_ua
.endc
.end
