module footprint_block (a, y, z);
  input a;
  output y;
  output z;

  ls_cc_1 first (.IN(a), .OUT(y));
  ls_dl_1 second (.IN(a), .OUT(z));
endmodule
