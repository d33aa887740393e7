* Comparator trip-point search

* Ten strobes a search, one every strobe_period from search_start, with the step halving from 32 mV,
* so that a search moves VS by up to +-63.9 mV from where the last one ended. After each strobe a
* window of 190 ns on 190 nF moves VS by the step, down after a high decision and up after a low
* one. The windows are pulse sources in series, one a step, repeating every ten strobes, because a
* step computed from time, a PWL step and a source that cleared VS each stopped the transient at
* strobe edges.
vwindow0 window step1 pulse(0 32m {search_start + 0*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow1 step1 step2 pulse(0 16m {search_start + 1*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow2 step2 step3 pulse(0 8m {search_start + 2*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow3 step3 step4 pulse(0 4m {search_start + 3*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow4 step4 step5 pulse(0 2m {search_start + 4*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow5 step5 step6 pulse(0 1m {search_start + 5*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow6 step6 step7 pulse(0 0.5m {search_start + 6*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow7 step7 step8 pulse(0 0.25m {search_start + 7*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow8 step8 step9 pulse(0 0.125m {search_start + 8*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
vwindow9 step9 0 pulse(0 0.0625m {search_start + 9*strobe_period + 0.51u} 5n 5n 185n {10*strobe_period})
bsearch 0 vs i = v(window)*(v(out) > {dvdd/2} ? -1 : 1)
csearch vs 0 190n
rsearch vs 0 1e12
