* the analog core with its blocks
.include ../cells/bootstrap.sp
.include ../cells/cdac.sp
.include ../cells/cdac_driver.sp
.include ../cells/comparator.sp
.include ../cells/adc_core.sp
