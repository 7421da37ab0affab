# Magic's full rules on a cap_var_lvt drawn by Magic's own device generator.
# Run from an empty folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc kit_varactor_drc.tcl
# It prints the licon.16 marker on each gate, as on the bank of this project.
load scratch
set parameters [sky130::sky130_fd_pr__cap_var_lvt_defaults]
dict set parameters w 2.0
dict set parameters l 0.25
dict set parameters nf 2
sky130::sky130_fd_pr__cap_var_lvt_draw $parameters
select top cell
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] of $why"
}
quit -noprompt
