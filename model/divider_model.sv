`timescale 1ps/1fs
// Feedback divider N = 4P + S and its toggle output
module divider_model (
  output logic divhalf
);
  localparam int QUEUE = 4;

  real delay;
  int ratio;
  real remaining;
  real pending [0:QUEUE-1];
  int queued;
  real last_edge;

  initial begin
    divhalf = 0;
    ratio = 0;
    remaining = 0.0;
    queued = 0;
    last_edge = -1.0;
  end

  function int ratio_of(input logic [3:0] program_count, input logic [1:0] swallow_count);
    return 4 * int'(program_count) + int'(swallow_count);
  endfunction

  // A count has ended: the next ratio loads and CYCLES_SINCE of it have already passed
  task count_done(input int next_ratio, input real cycles_since);
    ratio = next_ratio;
    remaining = next_ratio - cycles_since;
  endtask

  task queue_edge(input real t);
    if (queued < QUEUE) begin
      pending[queued] = t;
      queued++;
    end
  endtask

  function real next_edge();
    return queued > 0 ? pending[0] : 1e30;
  endfunction

  task emit_edge(input real t);
    last_edge = t;
    divhalf = ~divhalf;
  endtask

  task emit_queued_edge();
    emit_edge(pending[0]);
    for (int i = 1; i < queued; i++) pending[i - 1] = pending[i];
    queued--;
  endtask

  task restart(input int first_ratio, input real cycles_left);
    ratio = first_ratio;
    remaining = cycles_left;
    queued = 0;
  endtask
endmodule
