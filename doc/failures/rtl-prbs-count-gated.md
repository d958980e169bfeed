# rtl: PRBS error count hidden on stuck data

The first PRBS7 checker added to its error count only while it was locked. The run-length rule kept all-zero data from locking, as intended, but the count then stayed at 0, so a host that read PRBS_ERRORS alone saw a clean link on a lane whose data was stuck. The checker now counts the errors of every word, locked or not, and the host clears the count once PRBS_LOCK is set. On all-zero data every bit past the seventh of the run is an error, so the count grows by 16 a word while the lock stays low.
