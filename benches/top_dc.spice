* ascr2r analog top with a static code

.include top_fixture.spice
.include top_codes.spice
