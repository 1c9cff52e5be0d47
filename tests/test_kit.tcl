set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit limits.tcl]
set cases [file join $root tests cases]
source [file join $root tests testing.tcl]

# RECORDED LIMITS
check nfet_vds {kit::limit nfet_01v8 vds_max} 1.95
check nfet_forward_body {kit::limit nfet_01v8 vbs_forward_max} 0.3
check pfet_forward_body {kit::limit pfet_01v8 vbs_forward_max} 0.1
check poly_current {kit::limit res_high_po current_max_ua_um} 500
check poly_preferred {kit::limit res_high_po current_preferred_ua_um} 100
check nfet_source_cites_page {string match "*1.8V NMOS FET*" [kit::limit nfet_01v8 source]} 1

# REFUSED LOOKUPS
check_error unknown_device {kit::limit nokit_fet vds_max} {no recorded limits for device 'nokit_fet'}
check_error unknown_limit {kit::limit nfet_01v8 vgd_max} {no recorded limit 'vgd_max'}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
