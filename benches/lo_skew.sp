grovemix LO quadrature skew on the mixer loads

.param tck={1/1.4e9}

* differential 1.4 GHz clock through 50 ohm, 30 ps edges
VCKP ckp_src 0 pulse(0 {vdd} 100p 30p 30p {tck/2-30p} {tck})
VCKN ckn_src 0 pulse({vdd} 0 100p 30p 30p {tck/2-30p} {tck})
RGP ckp_src CKP 50
RGN ckn_src CKN 50

* supply, and the generator with its load and bias
VDD vdd 0 {vdd}
.include lo_rig.sp

* switch held on at VCM, for the threshold
XMIXR vcm vcm vdd 0 0 0 sense vcm vcm vcm 0 mixer
XRH13 sense vcm 0 rsil w=1u l=40u

* start the divider in a valid state
* The op can land both latches on their symmetric point, so .ic holds a state through it.
.ic v(xlo.master_q)={vdd} v(xlo.master_qb)=0 v(xlo.slave_q)={vdd} v(xlo.slave_qb)=0

.control
set num_threads=1
save LO0 LO90 LO180 LO270 vcm @n.xmixr.xm0p.nsg13_lv_nmos[vth]
tran 1p 13n 0 2p

* take the threshold over four LO periods after three periods of settling
let tlo = 1/0.7e9
let t1 = 100p + 3*tlo
let t2 = t1 + 4*tlo
meas tran vcm_avg avg v(vcm) from=$&t1 to=$&t2
meas tran vtn avg @n.xmixr.xm0p.nsg13_lv_nmos[vth] from=$&t1 to=$&t2
let threshold = vcm_avg + vtn
echo "switch threshold $&threshold V (VCM $&vcm_avg V)"

* time each phase's crossings against LO0, a quarter period apart ideally
* Each edge is searched from an eighth of a period ahead of its ideal time. A crossing that is
* not found leaves the flag set and no figure is printed.
let rise_offset = vector(4)*0
let fall_offset = vector(4)*0
let missing = 0
foreach period 0 1 2 3
  let tstart = t1 + $period*tlo
  let ref = -1
  meas tran ref when v(LO0)=$&threshold rise=1 td=$&tstart
  if ref < 0
    let missing = 1
  end
  let index = 0
  foreach phase LO0 LO90 LO180 LO270
    let tfind = ref + index*tlo/4 - tlo/8
    let rise = -1
    let fall = -1
    meas tran rise when v($phase)=$&threshold rise=1 td=$&tfind
    meas tran fall when v($phase)=$&threshold fall=1 td=$&rise
    if rise < tfind or fall < rise
      echo "Error: missing threshold crossing of $phase after $&tfind"
      let missing = 1
    end
    let rise_offset[index] = rise_offset[index] + (rise - ref - index*tlo/4)/4
    let fall_offset[index] = fall_offset[index] + (fall - ref - (index+1)*tlo/4)/4
    let index = index + 1
  end
end

* report rises against LO0, the spreads and the edge table for the post script
if missing = 0
  let lo90_ps = rise_offset[1]*1e12
  let lo180_ps = rise_offset[2]*1e12
  let lo270_ps = rise_offset[3]*1e12
  let rise_spread_ps = (maximum(rise_offset) - minimum(rise_offset))*1e12
  let fall_spread_ps = (maximum(fall_offset) - minimum(fall_offset))*1e12
  print lo90_ps lo180_ps lo270_ps rise_spread_ps fall_spread_ps
  echo "phase rise_ps fall_ps" > lo_edges.txt
  let index = 0
  foreach phase 0 90 180 270
    let rise_ps = rise_offset[index]*1e12
    let fall_ps = fall_offset[index]*1e12
    echo "$phase $&rise_ps $&fall_ps" >> lo_edges.txt
    let index = index + 1
  end
else
  echo "Error: the LO phases were not all found, so no figure is printed"
end
.endc

.end
