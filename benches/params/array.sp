BEISAR array parameters: weights, top-plate rest and switch resistance
* ------------------------------------------------------------------------------
* array.sp  weights, top-plate rest and switch resistance
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================
* cwire_topp and cwire_topn are the core's top-plate wiring estimates, which
* the script that runs this deck reads from beisar_core.spice.

.param rsource   = 10
.param cdecouple = 40p
.param vcm       = 0.9
.param tweight   = 10n

vdd     vdd      0 {vdd}
vrefin  vref_in  0 {vref}
rref    vref_in  vref {rsource}
cref    vref     0 {cdecouple}

* ==============================================================================
* Top plates held at the common mode, with charge meters
* ==============================================================================
* Each meter mirrors its plate source's current into an ideal 1 pF, so the
* charge is integrated by the same companion model as the MIMs. The junction
* leakage on the plates is about 1 pA, so the meters return to ground through
* 1 Tohm in place of an open end, which would park them at kilovolts.

vtopp   topp     0 pwl(0 {vcm} 1 {vcm}) ac 0
vtopn   topn     0 pwl(0 {vcm} 1 {vcm}) ac 0
fmeterp 0 chargep vtopp 1
cmeterp chargep  0 1p
rmeterp chargep  0 1e12
fmetern 0 chargen vtopn 1
cmetern chargen  0 1p
rmetern chargen  0 1e12

* ==============================================================================
* Arrays
* ==============================================================================
* Each side's drivers have their own inputs, rising in turn tweight apart:
* half a of bit 9, half b of bit 9, and so on down to the bit-1 unit. Half a
* rests on vref and falls, half b rests on vss and rises. In the core the N
* array's dp and dn pins are swapped, so its half a falls when a bit is 0.

vpa9 pa9 0 pulse(0 {vdd} {1*tweight}  100p 100p 1 2)
vpb9 pb9 0 pulse(0 {vdd} {2*tweight}  100p 100p 1 2)
vpa8 pa8 0 pulse(0 {vdd} {3*tweight}  100p 100p 1 2)
vpb8 pb8 0 pulse(0 {vdd} {4*tweight}  100p 100p 1 2)
vpa7 pa7 0 pulse(0 {vdd} {5*tweight}  100p 100p 1 2)
vpb7 pb7 0 pulse(0 {vdd} {6*tweight}  100p 100p 1 2)
vpa6 pa6 0 pulse(0 {vdd} {7*tweight}  100p 100p 1 2)
vpb6 pb6 0 pulse(0 {vdd} {8*tweight}  100p 100p 1 2)
vpa5 pa5 0 pulse(0 {vdd} {9*tweight}  100p 100p 1 2)
vpb5 pb5 0 pulse(0 {vdd} {10*tweight} 100p 100p 1 2)
vpa4 pa4 0 pulse(0 {vdd} {11*tweight} 100p 100p 1 2)
vpb4 pb4 0 pulse(0 {vdd} {12*tweight} 100p 100p 1 2)
vpa3 pa3 0 pulse(0 {vdd} {13*tweight} 100p 100p 1 2)
vpb3 pb3 0 pulse(0 {vdd} {14*tweight} 100p 100p 1 2)
vpa2 pa2 0 pulse(0 {vdd} {15*tweight} 100p 100p 1 2)
vpb2 pb2 0 pulse(0 {vdd} {16*tweight} 100p 100p 1 2)
vpa1 pa1 0 pulse(0 {vdd} {17*tweight} 100p 100p 1 2)

xarrp topp pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 0
+       vref vdd 0 cdac
xarrn topn pa9 pa8 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pb9 pb8 pb7 pb6 pb5 pb4 pb3 pb2 0
+       vref vdd 0 cdac

* ==============================================================================
* Other blocks on the plates, as joined in the core
* ==============================================================================
* Switches held open and the short off, comparator B in reset, trims at 32.

vinp    inp_src  0 {vcm}
rinp    inp_src  vinp 50
vinn    inn_src  0 {vcm}
rinn    inn_src  vinn 50
vhold   hold     0 0
vholdb  holdb    0 {vdd}
xswp    vinp topp hold holdb vdd 0 bootsw
xswn    vinn topn hold holdb vdd 0 bootsw
xshort  topp topn hold holdb vdd 0 calshort

vclka   clka     0 pulse(0 0 2n 100p 100p 20n 40n)
vclkb   clkb     0 0
vhi     hi       0 {vdd}
xcmp topp topn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair
cpa     outpa    0 15f
cna     outna    0 15f
cpb     outpb    0 15f
cnb     outnb    0 15f

cwtopp  topp     0 {cwire_topp}
cwtopn  topn     0 {cwire_topn}

* ==============================================================================
* Switch resistance at mid-range
* ==============================================================================
* A third switch holds for 70 ns, so that its bootstrap capacitor charges,
* then tracks 0.9 V with 20 uA drawn from its output.

vsource source   0 {vcm}
rsource source   vin 50
vtrk    trk      0 pulse(0 {vdd} 70n 150p 150p 1 2)
vtrkb   trkb     0 pulse({vdd} 0 70n 150p 150p 1 2)
iprobe  vout     0 pulse(0 20u 72n 100p 100p 1 2)
cload   vout     0 2.76p
xron    vin vout trk trkb vdd 0 bootsw

.control
set num_threads=1

let failures = 0
let value    = 0
let start    = 0
let stop     = 0
let before   = 0
let after    = 0
let vrefnow  = 0
let base     = 0
let stepped  = 0
let tstep    = 0
let vsup     = 0
let clocked  = 0
let basep0 = 0
let basep1 = 0
let basen0 = 0
let basen1 = 0
let fastp0 = 0
let fastp1 = 0
let fastn0 = 0
let fastn1 = 0

* ==============================================================================
* Weights
* ==============================================================================

save chargep chargen vref vin vout vdd
tran 0.1n 180n 0 0.5n
let vrefnow = v(vref)[length(time)-1]
let vsup = v(vdd)[length(time)-1]
let start = 9.9n
foreach half 9a 9b 8a 8b 7a 7b 6a 6b 5a 5b 4a 4b 3a 3b 2a 2b 1
  let stop = start + 10n
  foreach side p n
    meas tran before find v(charge{$side}) at=$&start
    meas tran after find v(charge{$side}) at=$&stop
    let value = abs(after - before)*1p/vrefnow*1e15
    echo "PARAM_RAW cap_{$side}_{$half} $&value"
  end
  let start = start + 10n
end

* switch resistance
let dropv = v(vin) - v(vout)
meas tran drop avg dropv from=100n to=110n
let value = drop/20u
echo "PARAM_RAW ron_ohm $&value"
destroy all

* ==============================================================================
* Top-plate capacitance while comparator A decides
* ==============================================================================
* The plates are driven in antiphase, as the input and the DAC steps move
* them, so that a capacitance between them counts twice, as it does in a
* differential step. An AC run with both comparators in reset reads each
* plate's whole capacitance. The change in the comparator inputs when A
* integrates is then added: the plates step by +1 mV and -1 mV in 10 ps,
* 0.35 ns after clka rises, and the metered charge over the next 0.2 ns is
* compared with the same step in reset, each against its run without one.

save vtopp#branch vtopn#branch
alter @vtopp[acmag] = 1
alter @vtopn[acmag] = 1
alter @vtopn[acphase] = 180
ac lin 1 1meg 1meg
foreach side p n
  let value = abs(imag(i(vtop{$side})))/(2*pi*1meg)*1e15
  echo "PARAM_RAW creset_{$side} $&value"
end
destroy all

save chargep chargen
let clocked = 0
while clocked < 2
  if clocked = 1
    alter @vclka[pulse] = [ 0 $&vsup 2n 100p 100p 20n 40n ]
  end
  alter @vtopp[pwl] = [ 0 0.9 1 0.9 ]
  alter @vtopn[pwl] = [ 0 0.9 1 0.9 ]
  tran 10p 2.6n 0 20p
  foreach side p n
    meas tran before find v(charge{$side}) at=2.3n
    meas tran after find v(charge{$side}) at=2.55n
    let base{$side}{$&clocked} = after - before
  end
  destroy all
  alter @vtopp[pwl] = [ 0 0.9 2.35n 0.9 2.36n 0.901 1 0.901 ]
  alter @vtopn[pwl] = [ 0 0.9 2.35n 0.9 2.36n 0.899 1 0.899 ]
  tran 10p 2.6n 0 20p
  foreach side p n
    meas tran before find v(charge{$side}) at=2.3n
    meas tran after find v(charge{$side}) at=2.55n
    let fast{$side}{$&clocked} = after - before
  end
  destroy all
  let clocked = clocked + 1
end
foreach side p n
  let value = (abs(fast{$side}1 - base{$side}1) - abs(fast{$side}0 - base{$side}0))*1p/1m*1e15
  echo "PARAM_RAW cdecide_{$side} $&value"
end

echo "PARAM_FAILURES $&failures"
.endc

.end
