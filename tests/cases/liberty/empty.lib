/* Reader case: no library group */
