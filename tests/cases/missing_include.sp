divider with an include that is not there, written by hand for tests/test_spice.py (test_render_fails_on_missing_project_include)
.include $ROOT/tests/cases/not_there.spice
vin in 0 1.2
rtop in out 1k
rbot out 0 1k
.control
op
print v(out)
.endc
.end
