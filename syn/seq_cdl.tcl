set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog build/flow/results/ihp-sg13g2/seq/base/6_final.v
link_design seq

# supply ports
set block [ord::get_db_block]
foreach {name type} {vdd POWER vss GROUND} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType $type
    odb::dbBTerm_create $net $name
}
add_global_connection -net vdd -pin_pattern {^VDD$} -power
add_global_connection -net vss -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl build/seq.spice
