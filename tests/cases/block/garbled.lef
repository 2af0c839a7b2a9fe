# test input of tests/block_flow.test: a LEF cut off inside a macro
VERSION 5.8 ;
MACRO rb_inv_1
  CLASS CORE ;
  SIZE 1.44 BY
