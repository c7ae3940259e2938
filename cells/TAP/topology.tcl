cell TAP -ports {VDD VSS} -kind tap
