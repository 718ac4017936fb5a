* no_section.sp: a library read with no section named
.lib library.sp
