preamp_threshold: read-out threshold with equal inputs in both cycles, on the stage's own phases, bias and loads
.param decisions=6
.include readout_body.spi

* OFFSET AND DIFFERENCE
* +5 mV of offset throughout, and the difference swept from -30 to +20 uV in 10 uV steps.
voffset offset 0 5m
vdiff diff 0 pwl(0 -30u {d0+decision} -30u {d0+decision+0.1n} -20u {d0+2*decision} -20u {d0+2*decision+0.1n} -10u
+ {d0+3*decision} -10u {d0+3*decision+0.1n} 0 {d0+4*decision} 0 {d0+4*decision+0.1n} 10u
+ {d0+5*decision} 10u {d0+5*decision+0.1n} 20u)
.end
