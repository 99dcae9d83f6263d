# Magic: the LEF abstract of one drawn cell from its GDS (make lef).
#   CELL=imapi_bias GDS=build/gds/imapi_bias.gds LEF=build/lef/imapi_bias.lef \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl
# Each port's label on its metal's pin datatype becomes a pin whose shape is the port's pin-datatype
# rectangle (layout/kit.py, write); a probe's text label is no pin. -hide covers all other metal of a
# layer with obstructions.
crashbackups stop
if {[catch {
    drc off
    gds read $env(GDS)
    if {[cellname list exists $env(CELL)] eq 0} { error "no cell $env(CELL) in $env(GDS)" }
    load $env(CELL)
    select top cell
    expand
    lef write $env(LEF) -hide
} problem]} {
    puts "lef.tcl: $problem"
    exit 1
}
quit -noprompt
