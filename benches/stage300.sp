isegain_sc_integrator whole stage, 300 cycles of 25n
.param period=25n
.param cycles=300
.param calibrate=1 forced_code=16
.include stage_body.spi
.end
