# Write the tt library and the library of the measured cells again from the stored records,
# measurements and exclusion list
#
#   tclsh flows/write.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require aged_sense
cd $root
source [file join $root flows cells.tcl]
source [file join $root checks onestage.tcl]

write_liberty -corner tt -out build/lib/tt/aged_sense_tt.lib -cells $cells

# The view check holds the view to the library of the measured cells
write_liberty -corner tt -out [aged_sense::onestage::measured_library tt] -cells $cells -measured
