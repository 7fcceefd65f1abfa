* rt_access: R_T(I) = V_DS / I of the customer's access device over temperature and supply, one MOS corner
*
* Architecture section 3, point 2: the access transistor of a 1T1J cell is a real sg13_hv_nmos, and its
* resistance moves with corner, temperature, supply and read current ("A Nondestructive Self-Reference
* Scheme for Spin-Transfer Torque Random Access Memory (STT-RAM)", Section II-C, Eq. 4: R_T1 at I1,
* R_T2 at I2). kulref/analysis/access.py runs this deck once for each of mos_tt, mos_ss, mos_ff, mos_sf
* and mos_fs (it rewrites the corner name of the .lib line), one thread each, and reads its rt lines.
*
* Access device: sg13_hv_nmos W = 1.655 um, L = 0.45 um, ng = 1, m = 1 (sized for 917 ohm at I2 = 200 uA,
* mos_tt, 27 C, word line 3.3 V: benches/own/beta_sweep_nmos.sp). Word line (gate) at the supply VDD,
* source and body at VSS = 0 V (the source line), the read current forced into the drain (the cell's
* inner node). Vm, a 0 V source in series, carries the current.
* Grid: temperature -40 to 125 C in 5 C steps and 27 C (35 points; every band edge of the BSEL table
* lies on it), VDD 3.0, 3.3 and 3.6 V, I from 60 to 220 uA in 2 uA steps (81 points; the reads use 80 to
* 200 uA).
*
* Prints: one line `rt TEMP_C VDD_V I_A VDS_V` a point (8505 lines), then `rt_points = 8505`.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vwl=3.3

* the cell under test: the access device
XACC dd wl 0 0 sg13_hv_nmos w=1.655u l=0.45u ng=1 m=1
Vm d dd 0

* stimulus: word line at VDD, read current into the drain
Vwl wl 0 {vwl}
Iread 0 d DC 100u

.control
set num_threads=1
compose toff values 0 5 10 15 20 25 30 35 40 45 50 55 60 65 67 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150 155 160 165
let temps = toff - 40
let vdds = vector(3) * 0.3 + 3.0
let npts = 0
let nt = 0
while nt < length(temps)
  let tc = temps[nt]
  option temp=$&tc
  let nv = 0
  while nv < length(vdds)
    let vv = vdds[nv]
    alter vwl dc=$&vv
    dc Iread 60u 220u 2u
    let ii = i(vm)
    let vd = v(d)
    let k = 0
    while k < length(ii)
      let ik = ii[k]
      let vk = vd[k]
      echo "rt $&tc $&vv $&ik $&vk"
      let npts = npts + 1
      let k = k + 1
    end
    let nv = nv + 1
  end
  let nt = nt + 1
end
echo "rt_points = $&npts"
.endc
.end
