pfd operating point in every static input state

vsup vdd_src 0 {vdd}
rpkg vdd_src vdd 0.5
vgnd vss 0 0
vref vref_src 0 {1.5 * ref_scale}
rref vref_src vref_reg 10k
xreg vdd vss vref_reg vddl_dll vddl_cnv reg12
xbias vdd vddl_dll vss nbias pbias bias_gen

* ref and fb at tap levels through kit inverters on vddl_dll, hold_n at 1.8 v levels
vref_in ref_src 0 0
rref_in ref_src ref_in 50
vfb_in fb_src 0 0
rfb_in fb_src fb_in 50
xref_p ref ref_in vddl_dll vddl_dll sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xref_n ref ref_in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_p fb fb_in vddl_dll vddl_dll sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb_n fb fb_in vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vhold hold_src 0 0
rhold hold_src hold_n 50
vstart start_src 0 0
rstart start_src start 50

* the pump as load, vctrl at a lock point
vfix vctrl 0 1.05
xpfd ref fb hold_n up dn vddl_dll vss pfd
xcp up dn vctrl start nbias vdd vss cp

.control
set num_threads=1
* a node counts as floating when the operating point leaves it between 10 and 90 % of vddl
let floating = 0
let states = 0
let hold_level = 0
dowhile hold_level < 2
  let ref_level = 0
  dowhile ref_level < 2
    let fb_level = 0
    dowhile fb_level < 2
      let hold_v = hold_level * 1.8
      let ref_v = ref_level * 1.8
      let fb_v = fb_level * 1.8
      alter vhold dc = $&hold_v
      alter vref_in dc = $&ref_v
      alter vfb_in dc = $&fb_v
      op
      let rail = v(vddl_dll)
      let nodes = vector(12)
      let nodes[0] = v(xpfd.refi)
      let nodes[1] = v(xpfd.fbi)
      let nodes[2] = v(xpfd.hold)
      let nodes[3] = v(xpfd.xa)
      let nodes[4] = v(xpfd.ya)
      let nodes[5] = v(xpfd.armed)
      let nodes[6] = v(xpfd.xu)
      let nodes[7] = v(xpfd.yu)
      let nodes[8] = v(xpfd.xd)
      let nodes[9] = v(xpfd.yd)
      let nodes[10] = v(xpfd.rst)
      let nodes[11] = v(up)
      let k = 0
      dowhile k < 12
        if nodes[k] > 0.1 * rail
          if nodes[k] < 0.9 * rail
            let floating = floating + 1
          end
        end
        let k = k + 1
      end
      let dn_v = v(dn)
      echo "hold_n $&hold_level ref_in $&ref_level fb_in $&fb_level: refi fbi hold xa ya armed xu yu xd yd rst up $&nodes dn $&dn_v"
      let stack = vector(8)
      let stack[0] = v(xpfd.xa1)
      let stack[1] = v(xpfd.ya1)
      let stack[2] = v(xpfd.ya2)
      let stack[3] = v(xpfd.xu1)
      let stack[4] = v(xpfd.yu1)
      let stack[5] = v(xpfd.yu2)
      let stack[6] = v(xpfd.rst1)
      let stack[7] = v(xpfd.rst2)
      echo "  stack nodes xa1 ya1 ya2 xu1 yu1 yu2 rst1 rst2 $&stack"
      let states = states + 1
      destroy all
      let fb_level = fb_level + 1
    end
    let ref_level = ref_level + 1
  end
  let hold_level = hold_level + 1
end
echo "pfd_states = $&states"
echo "pfd_floating_nodes = $&floating"
.endc
.end
