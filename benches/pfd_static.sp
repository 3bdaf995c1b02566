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

* an operating point can rest on the unstable balance of the up and dn latches; 0.06 fC, about
* twenty times the kT/C charge of 2 fF, tips it in a few ns; at the second kick, 30 ns later, a
* driven node returns within a ns while a node without a DC path keeps the few mV it was moved
ik_refi 0 xpfd.refi pulse(0 3n 1n 10p 10p 10p 30n)
ik_fbi xpfd.fbi 0 pulse(0 3n 1n 10p 10p 10p 30n)
ik_hold 0 xpfd.hold pulse(0 3n 1n 10p 10p 10p 30n)
ik_xa xpfd.xa 0 pulse(0 3n 1n 10p 10p 10p 30n)
ik_ya 0 xpfd.ya pulse(0 3n 1n 10p 10p 10p 30n)
ik_armed xpfd.armed 0 pulse(0 3n 1n 10p 10p 10p 30n)
ik_xu 0 xpfd.xu pulse(0 3n 1n 10p 10p 10p 30n)
ik_yu xpfd.yu 0 pulse(0 3n 1n 10p 10p 10p 30n)
ik_xd 0 xpfd.xd pulse(0 3n 1n 10p 10p 10p 30n)
ik_yd xpfd.yd 0 pulse(0 3n 1n 10p 10p 10p 30n)
ik_rst 0 xpfd.rst pulse(0 3n 1n 10p 10p 10p 30n)
ik_up up 0 pulse(0 3n 1n 10p 10p 10p 30n)

.control
set num_threads=1
option noinit
* floating: between 10 and 90 % of vddl at the end, or moved by more than 2 mV by the second
* kick; the transient's first point is the operating point, and nodes that only it left at
* mid-rail are counted apart
let floating = 0
let balanced = 0
let moved_max = 0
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
      tran 20p 60n
      let last = length(time) - 1
      let nodes = vector(12)
      let op_mid = 0
      let mid = 0
      meas tran kick_rail find v(vddl_dll) at=30.9n
      let k = 0
      foreach node xpfd.refi xpfd.fbi xpfd.hold xpfd.xa xpfd.ya xpfd.armed xpfd.xu xpfd.yu xpfd.xd xpfd.yd xpfd.rst up
        let start_level = v($node)[0] / v(vddl_dll)[0]
        if start_level > 0.1
          if start_level < 0.9
            let op_mid = op_mid + 1
          end
        end
        let end_level = v($node)[last] / v(vddl_dll)[last]
        meas tran kick_before find v($node) at=30.9n
        let moved = abs(v($node)[last] - kick_before)
        if end_level > 0.5
          let moved = abs(v($node)[last] - v(vddl_dll)[last] - kick_before + kick_rail)
        end
        if moved > moved_max
          let moved_max = moved
        end
        let floats = 0
        if end_level > 0.1
          if end_level < 0.9
            let floats = 1
          end
        end
        if moved > 2m
          let floats = 1
          echo "  $node moved $&moved V by the second kick"
        end
        let mid = mid + floats
        let nodes[k] = v($node)[last]
        let k = k + 1
      end
      let floating = floating + mid
      if op_mid > mid
        let balanced = balanced + op_mid - mid
      end
      let dn_v = v(dn)[last]
      echo "hold_n $&hold_level ref_in $&ref_level fb_in $&fb_level: $&op_mid nodes at mid-rail in the operating point, $&mid after the kick"
      echo "  refi fbi hold xa ya armed xu yu xd yd rst up $&nodes dn $&dn_v"
      let stack = vector(8)
      let k = 0
      foreach node xpfd.xa1 xpfd.ya1 xpfd.ya2 xpfd.xu1 xpfd.yu1 xpfd.yu2 xpfd.rst1 xpfd.rst2
        let stack[k] = v($node)[last]
        let k = k + 1
      end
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
echo "nodes that only the operating point left at mid-rail, each tipped by the kick: $&balanced"
let moved_max_mv = moved_max * 1000
echo "largest move that the second kick left on a node: $&moved_max_mv mV"
echo "pfd_floating_nodes = $&floating"
.endc
.end
