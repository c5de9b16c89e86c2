`timescale 1ps/1fs
// Charge pump currents per code
module charge_pump_model;
  real up_current [0:15];
  real down_current [0:15];
  bit given [0:15];

  initial for (int code = 0; code < 16; code++) given[code] = 0;

  task set_code(input int code, input real up, input real down);
    up_current[code] = up;
    down_current[code] = down;
    given[code] = 1;
  endtask

  function bit complete();
    for (int code = 0; code < 16; code++) if (!given[code]) return 0;
    return 1;
  endfunction

  // UP and DN sources are separate, so their mismatch acts through the overlap
  function real current(input bit up, input bit down, input int code);
    return (up ? up_current[code] : 0.0) - (down ? down_current[code] : 0.0);
  endfunction

  function real mean(input int code);
    return 0.5 * (up_current[code] + down_current[code]);
  endfunction
endmodule
