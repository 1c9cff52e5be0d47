set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stimulus.tcl]
source [file join $root benches measure.tcl]
source [file join $root benches bench.tcl]
source [file join $root benches prbs.tcl]

set cases [file join $root tests cases]
source [file join $root tests testing.tcl]
set scratch [file join /tmp raw_test_[pid]]
file mkdir $scratch

# RC RUN
# The rawfile and the wrdata text of one small run are made here, so that no
# waveform is committed. ngspice writes them into its working folder.
set fixture [file join $scratch rc_run]
file mkdir $fixture
set here [pwd]
cd $fixture
set status [catch {exec ngspice -b [file join $cases raw_rc.sp] > ngspice.log 2>@1} message]
cd $here
foreach name {rc.raw rc.txt ac.raw} {
    if {![file exists [file join $fixture $name]]} {
        puts "FAIL raw_rc_run: ngspice wrote no $name (status $status: $message)"
        incr failed
    }
}

set columns {v(in) v(mid) v(x1.inner) v(out) i(vin)}
set pairs {{in out} {out in} {x1.inner 0} {mid in}}

proc read_bytes {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

proc write_bytes {name data} {
    set path [file join $::scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
    return $path
}

# Rawfile with its header and data split at the Binary: line
proc pieces {} {
    set data [read_bytes [file join $::fixture rc.raw]]
    set split [expr {[string first "Binary:\n" $data] + 8}]
    return [list [string range $data 0 $split-1] [string range $data $split end]]
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-8 * max(abs($a), abs($b)) + 1e-30}
}

# Every kept value and every tracked extreme, raw against text, where they differ
proc differences {} {
    set raw [measure::read_waves [file join $::fixture rc.raw] $::pairs $::columns]
    set text [measure::read_waves [file join $::fixture rc.txt] $::pairs $::columns]
    set found {}
    if {[dict get $raw rows] != [dict get $text rows]} {
        lappend found "rows [dict get $raw rows] and [dict get $text rows]"
    }
    foreach name [linsert $::columns 0 time] {
        foreach a [measure::series $raw $name] b [measure::series $text $name] {
            if {$a eq "" || $b eq "" || ![near $a $b]} {
                lappend found "$name $a and $b"
            }
        }
    }
    foreach pair $::pairs {
        foreach a [measure::pair_extremes $raw {*}$pair] b [measure::pair_extremes $text {*}$pair] {
            if {![near $a $b]} {
                lappend found "$pair $a and $b"
            }
        }
    }
    return $found
}

# READER AGAINST WRDATA TEXT
check raw_equals_text {differences} {}
check raw_rows {dict get [measure::read_waves [file join $fixture rc.raw] {} {}] rows} 87
check raw_pair_orders {
    set raw [measure::read_waves [file join $fixture rc.raw] {{in out}} {}]
    lassign [measure::pair_extremes $raw in out] high - low
    lassign [measure::pair_extremes $raw out in] reverse_high - reverse_low
    list [expr {$high == -$reverse_low}] [expr {$low == -$reverse_high}] [expr {$high > 0.5}] [expr {$low < -0.1}]
} {1 1 1 1}
check raw_ground_column {
    lassign [measure::pair_extremes [measure::read_waves [file join $fixture rc.raw] {{out 0}} {v(out)}] out 0] high
    expr {$high == [tcl::mathfunc::max {*}[measure::series [measure::read_waves [file join $fixture rc.raw] {} {v(out)}] v(out)]]}
} 1

# REFUSED FILES
lassign [pieces] header data
check_error raw_missing {measure::read_waves [file join $scratch none.raw] {} {}} {no waveform file at .*none.raw}
check_error raw_truncated {measure::read_waves [write_bytes truncated.raw [string range $header$data 0 end-5]] {} {}} \
    {truncated.raw holds 4171 bytes of data, not 4176 for 87 points of 6 variables}
check_error raw_extra_bytes {measure::read_waves [write_bytes long.raw $header$data\0] {} {}} {long.raw holds 4177 bytes}
check_error raw_no_binary_line {measure::read_waves [write_bytes headless.raw [string range $header 0 end-8]] {} {}} \
    {headless.raw: the header ends before a Binary: line}
check_error raw_garbled_field {measure::read_waves [write_bytes garbled.raw [string map {"Flags: real" "Flags real"} $header]$data] {} {}} \
    {garbled.raw header line 5: not a field}
check_error raw_garbled_count {measure::read_waves [write_bytes count.raw [string map {"No. Points: 87" "No. Points: 8x"} $header]$data] {} {}} \
    {count.raw: No. Points is '8x', not a count}
check_error raw_wrong_points {measure::read_waves [write_bytes points.raw [string map {"No. Points: 87" "No. Points: 86"} $header]$data] {} {}} \
    {points.raw holds 4176 bytes of data, not 4128}
check_error raw_wrong_variables {measure::read_waves [write_bytes variables.raw [string map {"No. Variables: 6" "No. Variables: 5"} $header]$data] {} {}} \
    {variables.raw: the header counts 5 variables and names 6}
check_error raw_garbled_variable {measure::read_waves [write_bytes variable.raw [string map {"\t5\tv(x1.inner)" "\t5 v(x1.inner)"} $header]$data] {} {}} \
    {variable.raw header line 14: not a variable line}
check_error raw_no_flags {measure::read_waves [write_bytes noflags.raw [string map {"Flags: real\n" ""} $header]$data] {} {}} \
    {noflags.raw: the header gives no Flags}
check_error raw_unpadded {measure::read_waves [write_bytes unpadded.raw [string map {"Flags: real" "Flags: real unpadded"} $header]$data] {} {}} \
    {unpadded.raw: the flags 'real unpadded' are not}
check_error raw_ascii {measure::read_waves [write_bytes ascii.raw [string map {"Binary:" "Values:"} $header]] {} {}} \
    {ascii.raw is an ASCII rawfile}
check_error raw_complex {measure::read_waves [file join $fixture ac.raw] {} {}} {ac.raw holds complex data}
check_error raw_missing_vector {measure::read_waves [file join $fixture rc.raw] {{in nowhere}} {}} {rc.raw has no column v\(nowhere\)}
check_error raw_missing_kept {measure::read_waves [file join $fixture rc.raw] {} {i(vvdd)}} {rc.raw has no column i\(vvdd\)}
check_error raw_nan {measure::read_waves [write_bytes nan.raw $header[string replace $data 56 63 [binary format q NaN]]] {} {}} \
    {nan.raw point 1: not a row of finite numbers}
check_error raw_infinite {measure::read_waves [write_bytes inf.raw $header[string replace $data 104 111 [binary format q -Inf]]] {} {}} \
    {inf.raw point 2: not a row of finite numbers}
check_error raw_time_backwards {measure::read_waves [write_bytes back.raw $header[string replace $data 96 103 [binary format q 1.0]]] {} {}} \
    {back.raw point 3: time runs back}

# BENCH SIDE
check raw_write_lines {dict get [bench::save_lines {outp xdut.y} {i(vvdd)} waves.raw] write} \
    "set filetype=binary\nwrite waves.raw"
check text_write_lines {dict get [bench::save_lines {outp} {} waves.txt] write} \
    "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(outp)"
file mkdir [file join $scratch run]
check_error wave_file_none {prbs::wave_file [file join $scratch run]} {no waveform file in .*run}
write_bytes run/waves.txt ""
check wave_file_text {file tail [prbs::wave_file [file join $scratch run]]} waves.txt
write_bytes run/waves.raw ""
check wave_file_raw_first {file tail [prbs::wave_file [file join $scratch run]]} waves.raw

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
