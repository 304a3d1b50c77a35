real total;
real split;
real held_current = 0.0;
real seen_impulse = 0.0;
real last_time = 0.0;

task automatic settle(input real now);
  real elapsed;
  real tau;
  real target;
  real kick;

  elapsed = (now - last_time) * 1.0e-9;
  if (elapsed > 0.0) begin
    tau = r1 * c1 * c2 / (c1 + c2);
    target = held_current * r1 * c1 / (c1 + c2);
    total = total + held_current * elapsed;
    split = target + (split - target) * $exp(-elapsed / tau);
  end
  last_time = now;

  kick = qimpulse - seen_impulse;
  total = total + kick;
  split = split + kick / c2;
  seen_impulse = qimpulse;
  held_current = iout;

  vout = (total - c2 * split) / (c1 + c2) + split;
endtask
