frl_lsup_idcvs: the H_N-side load path at tt, MP4 in series with MP1, MP4's gate at VDDL and at VSS
* MP4 and MP1 take the widths of cells/frl_lsup_idcvs/frl_lsup_idcvs.cdl (tests/interrupt.test)
* H is held at VSS, as it is while MN1 starts to pull H_N down, and H_N at VDDH/2; a lone
* copy of MP4 with its drain at VDDH/2 gives the device's own ratio, and a 1/0.5 um device
* its threshold
.lib cornerMOShv.lib mos_tt
.temp 25
.param w_mp4=3u w_mp1=0.8u
xmp4 i_n g vddh vddh sg13_hv_pmos w={w_mp4} l=0.5u ng=1 m=1
xmp1 h_n h i_n vddh sg13_hv_pmos w={w_mp1} l=0.5u ng=1 m=1
xlone d g vddh vddh sg13_hv_pmos w={w_mp4} l=0.5u ng=1 m=1
xvt dt gt vddh vddh sg13_hv_pmos w=1u l=0.5u ng=1 m=1
vvddh vddh 0 3.3
vh h 0 0
vhn h_n 0 1.65
vd d 0 1.65
vdt dt 0 1.65
vg g 0 0
vgt gt 0 0
.control
dc vg 0 1.2 1.2
let path = i(vhn) * 1e6
let lone = i(vd) * 1e6
let path_on = path[0]
let path_off = path[1]
let lone_on = lone[0]
let lone_off = lone[1]
let path_ratio = path_off / path_on
let lone_ratio = lone_off / lone_on
echo "path_on_ua = $&path_on"
echo "path_interrupted_ua = $&path_off"
echo "interrupt_ratio = $&path_ratio"
echo "mp4_on_ua = $&lone_on"
echo "mp4_interrupted_ua = $&lone_off"
echo "mp4_ratio = $&lone_ratio"

* threshold: |VGS| at 100 nA times W/L
dc vgt 3.3 0 -0.005
let device = i(vdt)
meas dc gate_at when device=2e-7
let mp4_vth_v = 3.3 - gate_at
echo "mp4_vth_v = $&mp4_vth_v"
.endc
.end
