preamp_range: read-out decisions after large offsets, on the stage's own phases, bias and loads
.param decisions=5
.include readout_body.spi

* OFFSET AND DIFFERENCE
* +-60 uV at +40 mV from the operating point, at -40 mV just after an 80 mV change, and -30 uV just after
* the change to +5 mV.
voffset offset 0 pwl(0 40m {d0+2*decision} 40m {d0+2*decision+0.1n} -40m {d0+4*decision} -40m {d0+4*decision+0.1n} 5m)
vdiff diff 0 pwl(0 60u {d0+decision} 60u {d0+decision+0.1n} -60u {d0+2*decision} -60u {d0+2*decision+0.1n} 60u
+ {d0+3*decision} 60u {d0+3*decision+0.1n} -60u {d0+4*decision} -60u {d0+4*decision+0.1n} -30u)
.end
