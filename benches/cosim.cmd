iverilog -g2012 -s loop_cosim -o "$RUN/loop.vvp" rtl/cosim/loop_cosim.sv rtl/loop_control.sv rtl/tracker.sv rtl/skew_servo.sv
