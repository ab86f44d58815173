#---------------------------------------------------------------
# netgen LVS setup for jlc: the kit's setup, then exact W and L for the devices we draw.
#
# The kit allows 1 % on w and l ({w 0.01} {l 0.01}), so a device one grid step (0.005 um)
# off its schematic (0.74u drawn as 0.745u: 0.68 %) would still "match uniquely".
# Our layouts and schematics sit on the same 0.005 um grid: any difference is an error.
# Not 0: netgen sums parallel fingers in floating point (15 um of fingers came out 1e-16
# relative off 15u and failed).  1e-9 is float noise only: one grid step on even a
# 1000 um wide device is 5e-6, 5000 times larger.
#---------------------------------------------------------------
source [file join $env(PDK_ROOT) $env(PDK) libs.tech netgen $env(PDK)_setup.tcl]

foreach dev {sg13_lv_nmos sg13_lv_pmos rppd} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $dev] >= 0} {
            property "-circuit$c $dev" tolerance {w 1e-9} {l 1e-9}
        }
    }
}
