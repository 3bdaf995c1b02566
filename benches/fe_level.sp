fe_level level_up at the supply extremes and at nominal

* (vddl, vdd): a = 1.05/1.98, b = 1.3/1.62, c = 1.2/{vdd}
.param vla=1.05 vha=1.98 vlb=1.3 vhb=1.62 vlc=1.2

vla vla_s 0 {vla}
rla vla_s vddla 1
vha vha_s 0 {vha}
rha vha_s vdda 0.1
vlb vlb_s 0 {vlb}
rlb vlb_s vddlb 1
vhb vhb_s 0 {vhb}
rhb vhb_s vddb 0.1
vlc vlc_s 0 {vlc}
rlc vlc_s vddlc 1
vhc vhc_s 0 {vdd}
rhc vhc_s vddc 0.1

vina ina_s 0 pulse(0 {vla} 1n 50p 50p 1.95n 4n)
rina ina_s ina 50
vinb inb_s 0 pulse(0 {vlb} 1n 50p 50p 1.95n 4n)
rinb inb_s inb 50
vinc inc_s 0 pulse(0 {vlc} 1n 50p 50p 1.95n 4n)
rinc inc_s inc 50

xa ina outa vdda vddla 0 level_up
xb inb outb vddb vddlb 0 level_up
xc inc outc vddc vddlc 0 level_up

* each output feeds an adc_bridge of the logic, which loads it with wire only
cw_outa outa 0 5f
cw_outb outb 0 5f
cw_outc outc 0 5f

.control
set num_threads=1
save v(ina) v(inb) v(inc) v(outa) v(outb) v(outc) i(vha) i(vhb) i(vhc)
tran 1p 10n 0 5p

meas tran ra trig v(ina) val=0.525 rise=2 targ v(outa) val=0.99 rise=2
meas tran fa trig v(ina) val=0.525 fall=2 targ v(outa) val=0.99 fall=2
meas tran rb trig v(inb) val=0.65 rise=2 targ v(outb) val=0.81 rise=2
meas tran fb trig v(inb) val=0.65 fall=2 targ v(outb) val=0.81 fall=2
meas tran rc trig v(inc) val=0.6 rise=2 targ v(outc) val=0.9 rise=2
meas tran fc trig v(inc) val=0.6 fall=2 targ v(outc) val=0.9 fall=2

* levels late in each half period
meas tran hia find v(outa) at=6.8n
meas tran loa find v(outa) at=8.8n
meas tran hib find v(outb) at=6.8n
meas tran lob find v(outb) at=8.8n
meas tran hic find v(outc) at=6.8n
meas tran loc find v(outc) at=8.8n

* static current with the input high and low
meas tran iha avg i(vha) from=6.5n to=6.9n
meas tran ila avg i(vha) from=8.5n to=8.9n

let dra = ra * 1e12
let dfa = fa * 1e12
let drb = rb * 1e12
let dfb = fb * 1e12
let drc = rc * 1e12
let dfc = fc * 1e12
echo "delay_rise_105_198_ps = $&dra"
echo "delay_fall_105_198_ps = $&dfa"
echo "delay_rise_130_162_ps = $&drb"
echo "delay_fall_130_162_ps = $&dfb"
echo "delay_rise_ps = $&drc"
echo "delay_fall_ps = $&dfc"

let bad = 0
if hia lt 0.9 * 1.98
  let bad = bad + 1
end
if loa gt 0.1 * 1.98
  let bad = bad + 1
end
if hib lt 0.9 * 1.62
  let bad = bad + 1
end
if lob gt 0.1 * 1.62
  let bad = bad + 1
end
if hic lt 0.9 * 1.62
  let bad = bad + 1
end
if loc gt 0.1 * 1.62
  let bad = bad + 1
end
echo "level_errors = $&bad"
let ihi = abs(iha) * 1e9
let ilo = abs(ila) * 1e9
echo "static_current_high_na = $&ihi"
echo "static_current_low_na = $&ilo"
.endc

.end
