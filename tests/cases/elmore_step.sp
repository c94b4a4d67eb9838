* Elmore delay of a wire-only RC as the area above its step response
.include "wire.sp"
.param tstart=10p trise=1p tstop=1n

VSTEP drv 0 pwl(0 0 {tstart} 0 {tstart+trise} 1)
XWIRE drv rcv wire

.tran 0.1p {tstop} 0 0.2p
.meas tran area_drv INTEG par('1-v(drv)') FROM=0 TO={tstop}
.meas tran area_rcv INTEG par('1-v(rcv)') FROM=0 TO={tstop}
.meas tran settled FIND v(rcv) AT={0.9*tstop}
.end
