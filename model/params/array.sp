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
* leakage on the plates (about 1 pA at 27 C, far more at 125 C) would park
* a meter at kilovolts and leave too few digits for a unit, so a source on
* each meter takes the leakage away, set from the operating point. The rest
* runs read a few fC, so their meters gain 100 (0.1 V a fC).

vtopp   topp     0 pwl(0 {vcm} 1 {vcm}) ac 0
vtopn   topn     0 pwl(0 {vcm} 1 {vcm}) ac 0
fmeterp 0 chargep vtopp 1
cmeterp chargep  0 1p
rmeterp chargep  0 1e12
ileakp  chargep  0 0
fmetern 0 chargen vtopn 1
cmetern chargen  0 1p
rmetern chargen  0 1e12
ileakn  chargen  0 0

* ==============================================================================
* Blocks on the plates, in the core's order
* ==============================================================================
* The pair, the arrays, the switches and the short are built in the order of
* beisar_core, so that each gets the core's mismatch draw. Switches held
* open, the short off, both comparators in reset, trims at 32.

vclka   clka     0 0
vclkb   clkb     0 0
vhi     hi       0 {vdd}
xcmp topp topn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair
cpa     outpa    0 15f
cna     outna    0 15f
cpb     outpb    0 15f
cnb     outnb    0 15f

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

* switches and short
vinp    inp_src  0 {vcm}
rinp    inp_src  vinp 50
vinn    inn_src  0 {vcm}
rinn    inn_src  vinn 50
vhold   hold     0 0
vholdb  holdb    0 {vdd}
xswp    vinp topp hold holdb vdd 0 bootsw
xswn    vinn topn hold holdb vdd 0 bootsw
xshort  topp topn hold holdb vdd 0 calshort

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

* ==============================================================================
* Weights
* ==============================================================================

* leakage taken off the meters
op
let value = v(chargep)/1e12
alter ileakp dc = $&value
let value = v(chargen)/1e12
alter ileakn dc = $&value
destroy all

save chargep chargen vref vin vout
tran 0.1n 180n 0 0.5n
let vrefnow = v(vref)[length(time)-1]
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
* Top-plate capacitance during a DAC step
* ==============================================================================
* A DAC step comes while both comparators are in reset (the one that decided
* resets on the write, the other fires after t_set), and the sampled input
* and the step are then scaled alike by whatever a comparator adds when it
* fires. The plates are driven in antiphase, as the input and the steps
* move them, so a capacitance between them counts twice.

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

echo "PARAM_FAILURES $&failures"
.endc

.end
