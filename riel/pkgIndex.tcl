# ==========================================================================
# pkgIndex.tcl  RIEL package index
# ==========================================================================
package ifneeded riel 0.1 [list source [file join $dir riel.tcl]]
