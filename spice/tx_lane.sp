* ----------------------------------------------------------------------------
* tx_lane.sp    4:1 serialiser and SST driver of one TX lane
* ----------------------------------------------------------------------------

.subckt tx_lane d0 d1 d2 d3 ph0 ph90 ph180 ph270 idle pad vdd vss

xser   d0 d1 d2 d3  ph0 ph90 ph180 ph270  serial  vdd vss  tx_ser4
xsst   serial  idle  pad  vdd vss  tx_sst
cwire  serial  vss  'wire*cspread'

.ends tx_lane
