// PRBS7 source of the testbenches, one bit a call from the all-ones seed.
bit prbs [7] = '{1, 1, 1, 1, 1, 1, 1};

function automatic bit next_prbs();
    bit value;
    value = prbs[1] ^ prbs[0];
    for (int i = 0; i < 6; i++)
        prbs[i] = prbs[i + 1];
    prbs[6] = value;
    return value;
endfunction
