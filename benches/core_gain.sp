* tafslope core gain

* Leave the half-step rerun to the macro's residue rows.
.control
set no_step_check
.endc

.include residue.sp
