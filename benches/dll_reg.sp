reg12 levels and vdd rejection at 10 MHz
.param ref_scale=1.0

vsup vdd_src 0 dc {vdd} ac 1
rpkg vdd_src vdd_pkg 0.5
lpkg vdd_pkg vdd 1n
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k

xreg vdd vss vref_reg vddl_dll vddl_cnv reg12

* average line and conversion loads
iline vddl_dll vss 300u
icnv vddl_cnv vss 30u

.control
set num_threads=1
save vddl_dll vddl_cnv vdd vref_reg
op
let vddl_dll_v = v(vddl_dll)
let vddl_cnv_v = v(vddl_cnv)
echo "vddl_dll_v = $&vddl_dll_v"
echo "vddl_cnv_v = $&vddl_cnv_v"
ac dec 20 100k 1g
let dll_db = db(v(vddl_dll) / v(vdd))
let cnv_db = db(v(vddl_cnv) / v(vdd))
meas ac dll_at find dll_db at=10meg
meas ac cnv_at find cnv_db at=10meg
let rejection_dll_db = -dll_at
let rejection_cnv_db = -cnv_at
echo "rejection_dll_db = $&rejection_dll_db"
echo "rejection_cnv_db = $&rejection_cnv_db"
.endc
.end
