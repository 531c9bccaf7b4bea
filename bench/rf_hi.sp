GOTAB high range at the fixed drive
.include common.inc
.include rf_drive.inc
.end
