# ============================================================================
# timing.tcl  worst setup and hold slack per corner
# ============================================================================

proc require_variable { name } {
  if { ![info exists ::env($name)] || [string trim $::env($name)] eq "" } {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc require_file { path what } {
  if { ![file isfile $path] } {
    error "$what $path is missing"
  }
  if { ![file readable $path] } {
    error "$what $path cannot be read"
  }
  return $path
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set results     [require_variable RESULTS_DIR]
set database    [require_file $results/6_final.odb "database"]
set constraints [require_file $results/6_final.sdc "constraints"]
set parasitics  [require_file $results/6_final.spef "parasitics"]

set corners {}
if { [info exists ::env(CORNERS)] } {
  set corners [string trim $::env(CORNERS)]
}

set libraries [dict create]
if { [llength $corners] } {
  foreach corner $corners {
    if { [dict exists $libraries $corner] } {
      error "corner $corner is named twice in CORNERS"
    }
    set files [require_variable "[string toupper $corner]_LIB_FILES"]
    foreach file $files {
      require_file $file "library of corner $corner"
    }
    dict set libraries $corner $files
  }
} else {
  set files [require_variable LIB_FILES]
  foreach file $files {
    require_file $file "library"
  }
  dict set libraries default $files
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

if { [llength $corners] } {
  define_corners {*}$corners
  dict for {corner files} $libraries {
    foreach file $files {
      read_liberty -corner $corner $file
    }
  }
} else {
  foreach file [dict get $libraries default] {
    read_liberty $file
  }
}

read_db $database
read_sdc $constraints
read_spef $parasitics

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Without define_corners OpenSTA has one scene, named default.
# Slack comes in seconds and is scaled here, so the figure is in ns whatever
# time unit the first library declares.
# A corner without a constrained path reports a slack of 1e30 s, which must
# not reach the log as a passing number.
dict for {corner files} $libraries {
  set scene [sta::find_scene $corner]
  if { $scene eq "NULL" } {
    error "OpenSTA has no scene for corner $corner"
  }
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    if { abs($slack) >= 1e29 } {
      puts "timing $corner $check unconstrained"
    } else {
      puts [format "timing %s %s %.6f" $corner $check [expr { $slack * 1e9 }]]
    }
  }
}

puts "timing endpoints [sta::endpoint_count]"
