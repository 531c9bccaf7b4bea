GOTAB high range with the available power set on the command line
.include common.inc
.param drive_dbm = -12
.param pavs_dbm = {drive_dbm}
.include rf_drive.inc
.end
