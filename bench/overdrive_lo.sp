GOTAB low range overdriven at the fixed drive
.include common.inc
.param hi_level = 0
.include rf_drive.inc
.end
