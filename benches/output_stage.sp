* output_stage: switch resistance, switching charge and input capacitance

.param period=408.16p
.param t0={100p + 5*period}

vdrive vdrv 0 {vdd}
vdut vdd 0 {vdd}

* Carrier from 50 ohm with 30 ps edges, squared by a trim-cell-sized inverter
vsrc src 0 pulse({vdd} 0 100p 30p 30p {period/2 - 30p} {period})
rsrc src drv 50
xdrvp din drv vdrv vdrv sg13_lv_pmos w=4u l=0.13u ng=1
xdrvn din drv 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
vin din in 0

* Switching, output unloaded
xdut in out vdd 0 output_stage

* Switch resistance: input held, 10 mA forced through the conducting device
xholdn 0 outn vdrv 0 output_stage
iforcen 0 outn 10m
xholdp vdrv outp vdrv 0 output_stage
iforcep outp 0 10m

.save i(vdut) i(vin) v(outn) v(outp)
.tran 0.5p 4.25n

* Five settled cycles
.meas tran qdut integ i(vdut) from={t0} to={t0 + 5*period}
.meas tran qsw_pc param='-qdut/5*1e12'
.meas tran psw_mw param='qsw_pc*vdd/period*1e-9'

.meas tran voutn find v(outn) at=4n
.meas tran voutp find v(outp) at=4n
.meas tran ron_n_ohm param='voutn/10m'
.meas tran ron_p_ohm param='(vdd - voutp)/10m'
.meas tran ron_psw_mw_ohm param='(ron_n_ohm + ron_p_ohm)/2*psw_mw'

* Charge into the input over one rising edge
.meas tran qin integ i(vin) from={t0 + period - 20p} to={t0 + 1.5*period - 20p}
.meas tran cin_ff param='qin/vdd*1e15'

.end
