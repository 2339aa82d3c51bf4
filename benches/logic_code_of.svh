// logic_code_of: the trim word as T shows it, x unless T is a thermometer code (both logic benches).
function automatic logic [4:0] code_of(input logic [31:1] v);
    int n;
    n = 0;
    for (int k = 1; k <= 31; k++)
        if (v[k] === 1'b1 && n == k - 1) n = k;
        else if (v[k] !== 1'b0) return 5'bx;
    return 5'(n);
endfunction
