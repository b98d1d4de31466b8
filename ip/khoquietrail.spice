.subckt khoquietrail VDD VSS VREF VOUT
Xcore VDD VSS VREF FB VCORE core
Xbypass VOUT VSS bypass

* rail strap from the follower to the bypass array
RWRAIL VCORE VOUT 0.2
CWRAIL VCORE VSS 0.3p

* sense line from the array back to the ota, carries no current
RWFB VOUT FB 5
CWFB FB VSS 50f
.ends khoquietrail
