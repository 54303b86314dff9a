BEISAR comparator noise estimate from .noise in the integration phase
* ------------------------------------------------------------------------------
* noise.sp  comparator noise, estimated from .noise
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The pair
* is comppair_probe, a copy of the extracted comppair with its drain and
* latch nodes brought out as ports. The comparator under test is held in its
* integration phase: clock high, drains held 0.3 V below vdd by sources
* whose currents are the output, latch nodes at vdd. The input-referred
* density is then weighted by the integration window in the script.

vdd     vdd     0       {vdd}
vinp    inp     0       dc 0.9 ac 1
vinn    inn     0       0.9
vhi     hi      0       {vdd}
vclka   clka    0       {vdd}
vclkb   clkb    0       0

* drains and latch nodes of both comparators, the one under test held 0.3 V
* below vdd at its drains and the other at its reset levels
vdpa    dpa     0       {vdd - 0.3}
vdna    dna     0       {vdd - 0.3}
vlpa    lpa     0       {vdd}
vlna    lna     0       {vdd}
vdpb    dpb     0       {vdd}
vdnb    dnb     0       {vdd}
vlpb    lpb     0       {vdd}
vlnb    lnb     0       {vdd}
houta   outa    0       vdpa 1
hrefa   refa    0       vdna 1
houtb   outb    0       vdpb 1
hrefb   refb    0       vdnb 1

xdut inp inn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0
+    dpa dna lpa lna dpb dnb lpb lnb comppair_probe

cpa     outpa   0       15f
cna     outna   0       15f
cpb     outpb   0       15f
cnb     outnb   0       15f

.control
set num_threads=1
let vsup    = 0
let points  = 0
let k       = 0
let f       = 0
let density = 0
op
let vsup = v(vdd)
destroy all

* comparator A, then B
noise v(outa, refa) vinp dec 10 1k 10g
setplot noise1
let points = length(frequency)
let k = 0
while k < points
  let f = frequency[k]
  let density = inoise_spectrum[k]
  echo "PARAM_RAW noise_a $&f $&density"
  let k = k + 1
end
destroy all

alter vclka dc = 0
alter vclkb dc = $&vsup
let vdrain = vsup - 0.3
alter vdpa dc = $&vsup
alter vdna dc = $&vsup
alter vdpb dc = $&vdrain
alter vdnb dc = $&vdrain
noise v(outb, refb) vinp dec 10 1k 10g
setplot noise1
let points = length(frequency)
let k = 0
while k < points
  let f = frequency[k]
  let density = inoise_spectrum[k]
  echo "PARAM_RAW noise_b $&f $&density"
  let k = k + 1
end
echo "PARAM_FAILURES 0"
.endc

.end
