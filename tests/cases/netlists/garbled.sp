* garbled.sp: a line that is no element or card
c1 a 0 1f
%% a 0 1f
