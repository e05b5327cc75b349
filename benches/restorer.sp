restorer delay, duty cycle and supply current at the smallest ring swing
* ============================================================================
* restorer.sp  Restorer delay and duty at 0.495 V common mode
* ============================================================================
.option method=gear reltol=1e-4

* Ring phase at 11 MHz
* The ring's bottom rail sits near 0.345 V and its top rail near 0.645 V,
* the smallest swing at the highest common mode, and each node is driven
* through the ring's own output impedance.
.param cm=0.495 swing=0.3 period=90.9091n edge=10n start={period/2}
.param low={cm-swing/2} high={cm+swing/2}

Vdd  vdd  0  {vdd}
Vff  vff  0  {vdd}
Vp   sp   0  PULSE({low}  {high} {start} {edge} {edge} {period/2-edge} {period})
Vn   sn   0  PULSE({high} {low}  {start} {edge} {edge} {period/2-edge} {period})
Rp   sp   inp  5k
Rn   sn   inn  5k

* Restorer and its load
Xdut inp inn out vdd 0 ermo_restorer
Xff  q qn 0 out vff vff 0 sg13g2_dfrbp_1
Xc   out 0 cparasitic c=3f

.tran 0.1n 272.7n
.save v(inp) v(inn) v(out) i(Vdd)

* Second period
.meas tran cross_rise   when v(inp)=v(inn) rise=1 td=113.6n
.meas tran out_rise     when v(out)={vdd/2} rise=1 td=113.6n
.meas tran cross_fall   when v(inp)=v(inn) fall=1 td=113.6n
.meas tran out_fall     when v(out)={vdd/2} fall=1 td=113.6n
.meas tran delay_rise_ns param='(out_rise-cross_rise)*1e9'
.meas tran delay_fall_ns param='(out_fall-cross_fall)*1e9'
.meas tran duty_pct      param='(out_fall-out_rise)/90.9091e-9*100'

* Supply current
* The quiet current is taken just before an input edge, where only the tail
* conducts.
.meas tran supply_avg    avg  i(Vdd) from=113.6n to=204.5n
.meas tran supply_quiet  find i(Vdd) at=181.8n
.meas tran supply_ua     param='-supply_avg*1e6'
.meas tran power_uw      param='-supply_avg*1e6*vdd'
.meas tran tail_ua       param='-supply_quiet*1e6'
.end
