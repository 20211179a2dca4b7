# Package index for dewgm

package ifneeded dewgm::linalg 0.1 [list source [file join $dir linalg.tcl]]
package ifneeded dewgm::util 0.1 [list source [file join $dir util.tcl]]
package ifneeded dewgm::design 0.1 [list source [file join $dir design.tcl]]
package ifneeded dewgm::coarse 0.1 [list source [file join $dir coarse.tcl]]
package ifneeded dewgm::size 0.1 [list source [file join $dir size.tcl]]
package ifneeded dewgm::netlist 0.1 [list source [file join $dir netlist.tcl]]
package ifneeded dewgm::magic 0.1 [list source [file join $dir magic.tcl]]
package ifneeded dewgm::sheet 0.1 [list source [file join $dir sheet.tcl]]
package ifneeded dewgm::units 0.1 [list source [file join $dir units.tcl]]
package ifneeded dewgm::budget 0.1 [list source [file join $dir budget.tcl]]
