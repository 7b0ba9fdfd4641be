# Routed logic with plain instance names

# Rename each instance whose name Verilog must escape
# Icarus's SDF reader takes no escaped names, so the database's escapes are dropped, every other
# character outside [A-Za-z0-9_] becomes an underscore, and a number is added where the plain name
# is taken. The order of the database's instances is fixed, so every script that renames gets the
# same names.
proc rename_instances {} {
  set block [ord::get_db_block]
  set taken [dict create]
  foreach inst [$block getInsts] {
    dict set taken [$inst getName] 1
  }

  set renamed 0
  foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} continue
    set plain [regsub -all {[^A-Za-z0-9_]} [string map {\\ {}} $name] _]
    if {![regexp {^[A-Za-z_]} $plain]} {
      set plain "_$plain"
    }
    set candidate $plain
    set count 1
    while {[dict exists $taken $candidate]} {
      set candidate "${plain}_$count"
      incr count
    }
    if {![$inst rename $candidate]} {
      error "could not rename $name to $candidate"
    }
    dict set taken $candidate 1
    incr renamed
  }
  return $renamed
}

# Read the routed logic with its parasitics
proc load_routed {results} {
  read_db $results/6_final.odb
  read_sdc $results/6_final.sdc
  set_propagated_clock [all_clocks]
  read_spef $results/6_final.spef
}

# Read the routed logic, then rename
# The SPEF names the instances as the flow left them, so it is read before the renaming.
proc read_routed {results} {
  load_routed $results
  return [rename_instances]
}
