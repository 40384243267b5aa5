deck with a missing model
vd d 0 1
xm0 d d 0 0 no_such_device w=1u l=1u
.control
dc vd 0 1 0.1
.endc
.end
