isegain_sc_integrator whole stage, 240 cycles of 16.6667n
.param period=16.6667n
.param cycles=240
.include stage_body.spi
.end
