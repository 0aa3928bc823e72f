# Writes a configuration for the crossed corners: the locked rows and the project's benches and
# rows, with six corners that the locked ones do not cover, each at its own temperature only.
set limits_file [lindex $argv 0]
set project_file [lindex $argv 1]
set out_file [lindex $argv 2]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# DROP CORNERS, INCLUDE, FAULTS AND SWEEPS
set limits [regsub -all {\[\[corner\]\]\n([^\[\n][^\n]*\n)*} [slurp $limits_file] ""]
set project [slurp $project_file]
regsub {include = "[^"]*"\n} $project "" project
set faults [string first "# PLANTED FAULTS" $project]
if {$faults < 0} {
    puts stderr "no PLANTED FAULTS section in $project_file"
    exit 1
}
set project [string range $project 0 [expr {$faults - 1}]]
set text "$limits\n$project"
regsub -all {\nat = \{temp = \[[^\]]*\]\}} $text "" text
regsub -all {\ncorners = \[[^\]]*\]} $text "" text

# CROSSED CORNERS
set corners {
    ff_lowv_hot   ff 1.08 125 bcs
    ss_highv_cold ss 1.32 -40 wcs
    sf            sf 1.2  27  ""
    fs            fs 1.2  27  ""
    ss_bcs        ss 1.08 -40 bcs
    ff_wcs        ff 1.32 125 wcs
}
foreach {name process vdd temp passives} $corners {
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$passives ne ""} {
        append text "res = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
    }
}

set channel [open $out_file w]
puts -nonewline $channel $text
close $channel
