# Euplo core LVS setup

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Drop the drawn dummies: devices with every terminal on one net.
foreach class [cells list -all -circuit1] {
    ignore shorted "-circuit1 $class"
}
