# setup.tcl -- check what the project needs, install what is missing.
# Debian packages are installed with apt-get (as root, or through sudo);
# anything that cannot be installed stops the build with a message naming it.
proc die {msg} { puts stderr "SETUP ERROR: $msg"; exit 1 }
proc have {cmd} { expr {[auto_execok $cmd] ne ""} }

# the process kit
foreach v {PDK_ROOT PDK} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    die "environment variable $v is not set (for example: export PDK_ROOT=/opt/pdk PDK=sky130A)"
  }
}
set kit [file join $::env(PDK_ROOT) $::env(PDK)]
if {![file isdirectory $kit]} {
  set have [lsort [lmap d [glob -nocomplain -types d -directory $::env(PDK_ROOT) *] { file tail $d }]]
  die "no process kit '$::env(PDK)' in PDK_ROOT=$::env(PDK_ROOT) ($kit does not exist; kits there: [expr {[llength $have] ? [join $have {, }] : "none"}])"
}
foreach f {libs.tech/combined/sky130.lib.spice libs.tech/xschem/xschemrc libs.tech/magic/sky130A.magicrc
           libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc} {
  if {![file exists [file join $kit $f]]} { die "kit file missing: [file join $kit $f] (is PDK_ROOT=$::env(PDK_ROOT) right?)" }
}
# the tools that come with the machine (not installable by package here)
foreach t {ngspice xschem magic netgen klayout} {
  if {![have $t]} { die "'$t' is not on PATH: this project needs the open-source analog tools (ngspice 45, xschem, Magic, Netgen, KLayout)" }
}
# Debian packages the project installs itself: command -> package
# (time: /usr/bin/time, each ngspice job's and stage's CPU seconds)
set pkgs {gnuplot gnuplot-nox xvfb-run xvfb xauth xauth unshare util-linux time time}
set missing {}
foreach {cmd pkg} $pkgs { if {![have $cmd]} { lappend missing $pkg } }
if {[llength $missing]} {
  set sudo [expr {[exec id -u] == 0 ? "" : "sudo"}]
  if {$sudo ne "" && ![have sudo]} { die "missing packages $missing and no root rights to install them" }
  puts "setup: installing $missing"
  set env(DEBIAN_FRONTEND) noninteractive
  # a second job setting up at the same time waits for the package lock
  set apt [list apt-get -o DPkg::Lock::Timeout=600]
  if {[catch {exec {*}$sudo {*}$apt install -y -q {*}$missing >@stdout 2>@stderr}]} {
    catch {exec {*}$sudo {*}$apt update -q >@stdout 2>@stderr}
    if {[catch {exec {*}$sudo {*}$apt install -y -q {*}$missing >@stdout 2>@stderr}]} {
      die "apt-get could not install: $missing"
    }
  }
  # auto_execok caches the misses of the first look; forget them
  array unset ::auto_execs
  foreach {cmd pkg} $pkgs { if {![have $cmd]} { die "'$cmd' still missing after installing $pkg" } }
}
puts "setup: kit $kit, tools and packages present"
