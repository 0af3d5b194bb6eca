/* Kit Liberty at another corner, made up as a test input of tests/datasheet.test; garbled so that reading it fails */
library ( {
