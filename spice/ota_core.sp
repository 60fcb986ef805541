.subckt ota_core VDD VSS VGMP VGMN VGRP VGRN VCMI OUTMP OUTMN OUTRP OUTRN VBN VBNC VBPC VCMFBM VCMFBR TAIL2

xmain VDD VSS VGMN VGMP VGRN VGRP OUTMP OUTMN VBN VBNC VBPC VCMFBM TAIL2 ota_main
xreplica VDD VSS VGRN VGRP VCMI OUTRP OUTRN VBN VBNC VBPC VCMFBR ota_replica
.ends ota_core
