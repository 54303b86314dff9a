* ------------------------------------------------------------------------------
* ramp_steps.inc  time-step limit of the ramp transients
* ------------------------------------------------------------------------------
* The converter needs steps of at most step_limit while the plates settle at
* the start of track, before and while it samples, and while it converts, but
* nothing moves between eoc and the next track phase, or in the middle of a
* long track phase. The transient's own limit is therefore idle_limit, and
* probe capacitors driven by sines of 0.144 / step_limit hold the
* truncation-error control near step_limit inside a window. The window opens
* 2 ns before each track phase for settle_window, and again lead_window before
* each sample edge until eoc rises. A second set holds edge_limit while the
* switches open, from 0.5 ns before clks falls, because the sampled value
* moves by up to 0.3 mV with the placement of 0.2 ns steps there. The probes
* are not connected to the converter. A step_limit under 0.2 ns (the reference
* of make compare-step) holds everywhere.

.param step_limit=0.2n
.param idle_limit={step_limit < 0.2n ? step_limit : 2n}
.param edge_limit={min(step_limit, 0.05n)}
.param settle_window=20n lead_window=5n

* windows
vsteptrack step_track 0 pulse(0 1 {period - 2n} 10p 10p {settle_window + 2n} {period})
vsteplead  step_lead  0 pulse(0 1 {track - lead_window} 10p 10p {lead_window + 2n} {period})
bstepopen  step_open  0 v = (v(step_track) > 0.5 || v(step_lead) > 0.5 || (v(clks) < vdd / 2 && v(eoc) < vdd / 2)) ? 1 : 0
rstepopen  step_open  step_window 1k
cstepopen  step_window 0 0.5p
vstepedge  step_edge_open 0 pulse(0 1 {track - 0.5n} 10p 10p 3n {period})
rstepedge  step_edge_open step_edge 1k
cstepedge  step_edge 0 0.5p

* probes, a third of a half period apart, so that the limiting one changes
* little from step to step and few steps are rejected
bstep1     step_1     0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time)
bstep2     step_2     0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time + pi / 3)
bstep3     step_3     0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time + 2 * pi / 3)
bstepe1    step_e1    0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time)
bstepe2    step_e2    0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time + pi / 3)
bstepe3    step_e3    0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time + 2 * pi / 3)
cstep1     step_1     0 1p
cstep2     step_2     0 1p
cstep3     step_3     0 1p
cstepe1    step_e1    0 1p
cstepe2    step_e2    0 1p
cstepe3    step_e3    0 1p

* the control language of ramp5mm reads the idle limit here
vstepidle probe_idle_limit 0 {idle_limit * 1e9}
rstepidle probe_idle_limit 0 1meg
