* ------------------------------------------------------------------------------
* cmref.sp   Mid-rail reference with buffer and bypass
* ------------------------------------------------------------------------------

.subckt cmref vcm vbn hold run vdd vss
xcore   vcm     vcm     vbn     hold    run     vdd     vss     cmref_core
.ends cmref
