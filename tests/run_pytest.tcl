#!/usr/bin/env tclsh
# Run the project's tests

# Treat an empty test set as a failure, since every test file here must collect
puts "run_pytest: running pytest on tests/"
set status [catch {exec python3 -m pytest -q tests >@ stdout 2>@ stderr} message options]
if {$status == 0} {
    exit 0
}
set code [lindex [dict get $options -errorcode] 2]
if {$code eq "5"} {
    puts stderr "run_pytest: pytest collected no test"
}
exit 1
