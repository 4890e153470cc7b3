# ------------------------------------------------------------------------------
# clock.mk  clock of the ripple8 pair
# ------------------------------------------------------------------------------

# The wadsum search run at 1.40 ns reached 1.6825 ns; plus 10 % is 1.86 ns.
export BLOCK_CLOCK_NS  = 1.86
export BLOCK_CLOCK_RUN = wadsum
