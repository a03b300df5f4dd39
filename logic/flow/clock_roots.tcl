# a generated clock on a counter register's output would also start the data paths that
# leave it, and the inverters after johnson[8] and dclk feed data pins as well. Each divided
# clock gets a buffer of its own that drives only its registers' clock pins, and the clock is
# defined on the buffer's output.
foreach {root register} {
    dclk_root     control.dout*
    request_root  phases.irst_held*
    break_root    phases.code_break*
    make_root     phases.code_make*
    rotation_root phases.rotation*
} {
    set net [get_nets -of_objects [lindex [get_pins $register/CLK] 0]]
    set sinks {}
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
        if {[get_property $pin lib_pin_name] eq "CLK"} { lappend sinks $pin }
    }
    set buffer [insert_buffer -net $net -buffer_cell sg13g2_buf_4 -load_pins $sinks \
        -buffer_name $root -net_name ${root}_net]

    # insert_buffer numbers the names it is given
    [sta::sta_to_db_inst $buffer] rename $root
}

source $::env(GAVIA_SDC)
