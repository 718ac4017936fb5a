* unset.sp: an include path through a variable that is not set
.include $SESCAN_UNSET_FOLDER/cell.sp
