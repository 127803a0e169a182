#---------------------------------------------------------------------
# __init__.py  Measurements on ngspice results
#---------------------------------------------------------------------
# The modules are imported one by one, so that the raw reader runs with
# numpy alone.
