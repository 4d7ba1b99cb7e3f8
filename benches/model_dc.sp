model_dc: drain current of one pair half against its gate, drain and bulk voltages

* The model bench completes this template and runs it in its run folder.
* This is the schematic half held at the extracted core's operating point.
* The core is extracted with capacitance only, which adds no DC element,
* so the schematic gives the same drain current.
.include @HEADER@
.include @PAIR@

Xhalf drain gate source bulk lna_pair_half
Vdrain drain 0 dc @VD@
Vgate gate 0 dc @VG@
Vsource source 0 dc @VS@
Vbulk bulk 0 dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

* 1 mV grids about the operating point, one for each bulk step, in one file
set appendwrite
foreach offset @BULK@
  alter vbulk dc = $offset
  dc Vgate @FINE_G@ Vdrain @FINE_D@
  let id = -i(vdrain)
  let vgs = v(gate) - v(source)
  let vds = v(drain) - v(source)
  let vbs = v(bulk) - v(source)
  wrdata dc_fine.txt vgs vds vbs id
end
unset appendwrite
alter vbulk dc = 0

* a wider span at the same step, to show that the differences hold
dc Vgate @SPAN_G@ Vdrain @SPAN_D@
let id = -i(vdrain)
let vgs = v(gate) - v(source)
let vds = v(drain) - v(source)
wrdata dc_span.txt vgs vds id

* coarse grid over the whole swing, for compression
dc Vgate @WIDE_G@ Vdrain @WIDE_D@
let id = -i(vdrain)
let vgs = v(gate) - v(source)
let vds = v(drain) - v(source)
wrdata dc_wide.txt vgs vds id
.endc
.end
