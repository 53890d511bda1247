# Magic batch runner
# Magic keeps running after an uncaught error in a script, so the script is
# sourced here and any error ends Magic with a non-zero exit code.

set script $env(OUTLAY_SCRIPT)
if {[catch {source $script} message]} {
    puts stderr "[file rootname [file tail $script]]: $message"
    exit 1
}
exit 0
