/* Reader case: a quoted string where an attribute name belongs */
library (quoted_name) {
  "area" : 1;
}
