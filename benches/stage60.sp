isegain_sc_integrator whole stage, 244 cycles of 16.6667n
.param period=16.6667n
.param cycles=244
.param calibrate=1 forced_code=16
.include stage_body.spi
.end
