# Run by make lef from build/layout, where layout/gotab_core.tcl writes the cell. Everything but the
# pins becomes one obstruction a layer (-hide), so the SoC routes over none of the core's metal.
load gotab_core
select top cell

# PIN CLASSES
foreach {pin class use} {
    in      input  analog
    drv_out output analog
    pwr_in  input  analog
    pwr_out output analog
    vcc     inout  power
    vss     inout  ground
    iref    input  analog
    hi      input  signal
    hi_b    input  signal
    avg     output analog
} {
    port $pin class $class
    port $pin use $use
}

lef write ../lef/gotab_core.lef -hide
quit -noprompt
