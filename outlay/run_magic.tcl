# Magic batch runner

# Source the script inside catch and exit non-zero on any error, because
# Magic keeps running after an uncaught error and then exits with code 0
set script $env(OUTLAY_SCRIPT)
if {[catch {source $script} message]} {
    puts stderr "[file rootname [file tail $script]]: $message"
    exit 1
}
exit 0
