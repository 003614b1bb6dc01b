// Decimator weights by the plain double sums, for the testbenches

function automatic longint triangle(input int n);
  return longint'(n) * (n - 1) / 2;
endfunction

function automatic longint weight(input int k, input int cycles);
  longint sum = triangle(k);
  for (int n = (k + 1 > 2 ? k + 1 : 2); n <= cycles; n++)
    sum += triangle(n) * (n + 1 - k);
  return sum;
endfunction

function automatic longint matched_sum(input int cycles);
  longint sum = 0;
  for (int n = 2; n <= cycles; n++)
    sum += triangle(n) * triangle(n);
  return sum;
endfunction
