* aged-sense sequential run @RUN@: @CELL@ at corner @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMP@
.options reltol=@RELTOL@

Vpower vpower 0 @VDD@
Vground vground 0 0
@SOURCES@
Xcell @PINS@ @CELL@
Sload @OUTPUT@ loaded loadcontrol 0 rail_switch
Cload loaded 0 1f
Sprecharge loaded loadrail prechargecontrol 0 rail_switch
Vloadrail loadrail 0 0
Vloadcontrol loadcontrol 0 PWL(0 0 1 0)
Vprechargecontrol prechargecontrol 0 PWL(0 1 1 1)
.model rail_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
@POINTS@
.endc
.end
