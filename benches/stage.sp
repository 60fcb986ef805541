isegain_sc_integrator whole stage, 240 cycles of 25n
.param period=25n
.param cycles=240
.include stage_body.spi
.end
